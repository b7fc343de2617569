* sg13g2_dfrbpq_1 setup and hold on D, with RESET_B high, timed as benches/ser_timing.sp times ebp_ser2_1
.include sg13g2_stdcell.spice
.param slew=0.0966n
* The ramp is linear, so its 0 % to 100 % time is the 20 % to 80 % time over 0.6.
.param ramp={slew/0.6}
.param load=23.4f
* CLK rises at 0.5 and 2.5 ns and falls at 1.5 ns. The rise at 0.5 ns stores the level opposite to the one
* that the rise at 2.5 ns (edge) should store, so that Q moves there. A hold case's D goes to the level
* to be stored at 1 ns (before), while CLK is high.
.param edge=2.5n
.param before=1n
.param late=3.4n
.csparam vdd={vdd}
.csparam edge={edge}
.csparam late={late}

* SEARCH POINTS
* The sizing tool sets these. A setup case's D moves its time before edge, and a hold case's D its
* time after edge. Q is read at edge plus the CLK to Q limit of its edge, and again at late.
.param limit_rise=0.3n
.param limit_fall=0.3n
.csparam limit_rise={limit_rise}
.csparam limit_fall={limit_fall}
.param setup_d_rise=0.4n
.param setup_d_fall=0.4n
.param hold_d_rise=0.4n
.param hold_d_fall=0.4n

* SUPPLY AND CLOCK
VDD vpwr 0 {vdd}
VHIGH high 0 {vdd}
VCLK clk 0 PWL(0 0 {0.5n-ramp/2} 0 {0.5n+ramp/2} {vdd} {1.5n-ramp/2} {vdd} {1.5n+ramp/2} 0
+ {edge-ramp/2} 0 {edge+ramp/2} {vdd})

* SETUP, D RISES, Q RISES
VSETUP_D_RISE in_setup_d_rise 0 PWL(0 0 {edge-setup_d_rise-ramp/2} 0 {edge-setup_d_rise+ramp/2} {vdd})
XSETUP_D_RISE q_setup_d_rise clk in_setup_d_rise high vpwr 0 sg13g2_dfrbpq_1
CSETUP_D_RISE q_setup_d_rise 0 {load}

* SETUP, D FALLS, Q FALLS
VSETUP_D_FALL in_setup_d_fall 0 PWL(0 {vdd} {edge-setup_d_fall-ramp/2} {vdd} {edge-setup_d_fall+ramp/2} 0)
XSETUP_D_FALL q_setup_d_fall clk in_setup_d_fall high vpwr 0 sg13g2_dfrbpq_1
CSETUP_D_FALL q_setup_d_fall 0 {load}

* HOLD, D RISES, Q FALLS
VHOLD_D_RISE in_hold_d_rise 0 PWL(0 {vdd} {before-ramp/2} {vdd} {before+ramp/2} 0
+ {edge+hold_d_rise-ramp/2} 0 {edge+hold_d_rise+ramp/2} {vdd})
XHOLD_D_RISE q_hold_d_rise clk in_hold_d_rise high vpwr 0 sg13g2_dfrbpq_1
CHOLD_D_RISE q_hold_d_rise 0 {load}

* HOLD, D FALLS, Q RISES
VHOLD_D_FALL in_hold_d_fall 0 PWL(0 0 {before-ramp/2} 0 {before+ramp/2} {vdd}
+ {edge+hold_d_fall-ramp/2} {vdd} {edge+hold_d_fall+ramp/2} 0)
XHOLD_D_FALL q_hold_d_fall clk in_hold_d_fall high vpwr 0 sg13g2_dfrbpq_1
CHOLD_D_FALL q_hold_d_fall 0 {load}

.control
set num_threads=1
tran 1p 3.45n 0 10p
let sample_rise = edge + limit_rise
let sample_fall = edge + limit_fall
* A measure named as a node would hide the node from the measures after it, hence the prefixes.
meas tran at_limit_setup_d_rise find v(q_setup_d_rise) at=$&sample_rise
meas tran at_limit_setup_d_fall find v(q_setup_d_fall) at=$&sample_fall
meas tran at_limit_hold_d_rise find v(q_hold_d_rise) at=$&sample_fall
meas tran at_limit_hold_d_fall find v(q_hold_d_fall) at=$&sample_rise
meas tran at_late_setup_d_rise find v(q_setup_d_rise) at=$&late
meas tran at_late_setup_d_fall find v(q_setup_d_fall) at=$&late
meas tran at_late_hold_d_rise find v(q_hold_d_rise) at=$&late
meas tran at_late_hold_d_fall find v(q_hold_d_fall) at=$&late
.endc
