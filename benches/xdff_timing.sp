* ebp_xdfrbpq_1 setup and hold, one flip-flop for each data pin, edge and side state
.include sg13g2_stdcell.spice
.param slew=0.0966n
* The ramp is linear, so its 0 % to 100 % time is the 20 % to 80 % time over 0.6.
.param ramp={slew/0.6}
.param load=23.4f
* CLK rises at 0.5 and 2.5 ns and falls at 1.5 ns. The rise at 0.5 ns stores the level opposite to the one
* that the rise at 2.5 ns (edge) should store, so that Q moves there. A hold case's pin goes to the level
* to be stored at 1 ns (before), while CLK is high.
.param edge=2.5n
.param before=1n
.param late=3.4n
.csparam vdd={vdd}
.csparam edge={edge}
.csparam late={late}

* SEARCH POINTS
* The sizing tool sets these. A setup case's pin moves its time before edge, and a hold case's pin its
* time after edge. Q is read at edge plus the CLK to Q limit of its edge, and again at late.
.param limit_rise=0.3n
.param limit_fall=0.3n
.csparam limit_rise={limit_rise}
.csparam limit_fall={limit_fall}
.param setup_a_rise_b_0=0.4n
.param setup_a_rise_b_1=0.4n
.param setup_a_fall_b_0=0.4n
.param setup_a_fall_b_1=0.4n
.param setup_b_rise_a_0=0.4n
.param setup_b_rise_a_1=0.4n
.param setup_b_fall_a_0=0.4n
.param setup_b_fall_a_1=0.4n
.param hold_a_rise_b_0=0.4n
.param hold_a_rise_b_1=0.4n
.param hold_a_fall_b_0=0.4n
.param hold_a_fall_b_1=0.4n
.param hold_b_rise_a_0=0.4n
.param hold_b_rise_a_1=0.4n
.param hold_b_fall_a_0=0.4n
.param hold_b_fall_a_1=0.4n

* SUPPLY AND CLOCK
* RESET_B is held high.
VDD vpwr 0 {vdd}
VHIGH high 0 {vdd}
VCLK clk 0 PWL(0 0 {0.5n-ramp/2} 0 {0.5n+ramp/2} {vdd} {1.5n-ramp/2} {vdd} {1.5n+ramp/2} 0
+ {edge-ramp/2} 0 {edge+ramp/2} {vdd})

* SETUP, A RISES, B = 0, Q RISES
VSETUP_A_RISE_B_0 in_setup_a_rise_b_0 0 PWL(0 0 {edge-setup_a_rise_b_0-ramp/2} 0 {edge-setup_a_rise_b_0+ramp/2} {vdd})
XSETUP_A_RISE_B_0 q_setup_a_rise_b_0 in_setup_a_rise_b_0 0 clk high vpwr 0 ebp_xdfrbpq_1
CSETUP_A_RISE_B_0 q_setup_a_rise_b_0 0 {load}

* SETUP, A RISES, B = 1, Q FALLS
VSETUP_A_RISE_B_1 in_setup_a_rise_b_1 0 PWL(0 0 {edge-setup_a_rise_b_1-ramp/2} 0 {edge-setup_a_rise_b_1+ramp/2} {vdd})
XSETUP_A_RISE_B_1 q_setup_a_rise_b_1 in_setup_a_rise_b_1 high clk high vpwr 0 ebp_xdfrbpq_1
CSETUP_A_RISE_B_1 q_setup_a_rise_b_1 0 {load}

* SETUP, A FALLS, B = 0, Q FALLS
VSETUP_A_FALL_B_0 in_setup_a_fall_b_0 0 PWL(0 {vdd} {edge-setup_a_fall_b_0-ramp/2} {vdd} {edge-setup_a_fall_b_0+ramp/2} 0)
XSETUP_A_FALL_B_0 q_setup_a_fall_b_0 in_setup_a_fall_b_0 0 clk high vpwr 0 ebp_xdfrbpq_1
CSETUP_A_FALL_B_0 q_setup_a_fall_b_0 0 {load}

* SETUP, A FALLS, B = 1, Q RISES
VSETUP_A_FALL_B_1 in_setup_a_fall_b_1 0 PWL(0 {vdd} {edge-setup_a_fall_b_1-ramp/2} {vdd} {edge-setup_a_fall_b_1+ramp/2} 0)
XSETUP_A_FALL_B_1 q_setup_a_fall_b_1 in_setup_a_fall_b_1 high clk high vpwr 0 ebp_xdfrbpq_1
CSETUP_A_FALL_B_1 q_setup_a_fall_b_1 0 {load}

* SETUP, B RISES, A = 0, Q RISES
VSETUP_B_RISE_A_0 in_setup_b_rise_a_0 0 PWL(0 0 {edge-setup_b_rise_a_0-ramp/2} 0 {edge-setup_b_rise_a_0+ramp/2} {vdd})
XSETUP_B_RISE_A_0 q_setup_b_rise_a_0 0 in_setup_b_rise_a_0 clk high vpwr 0 ebp_xdfrbpq_1
CSETUP_B_RISE_A_0 q_setup_b_rise_a_0 0 {load}

* SETUP, B RISES, A = 1, Q FALLS
VSETUP_B_RISE_A_1 in_setup_b_rise_a_1 0 PWL(0 0 {edge-setup_b_rise_a_1-ramp/2} 0 {edge-setup_b_rise_a_1+ramp/2} {vdd})
XSETUP_B_RISE_A_1 q_setup_b_rise_a_1 high in_setup_b_rise_a_1 clk high vpwr 0 ebp_xdfrbpq_1
CSETUP_B_RISE_A_1 q_setup_b_rise_a_1 0 {load}

* SETUP, B FALLS, A = 0, Q FALLS
VSETUP_B_FALL_A_0 in_setup_b_fall_a_0 0 PWL(0 {vdd} {edge-setup_b_fall_a_0-ramp/2} {vdd} {edge-setup_b_fall_a_0+ramp/2} 0)
XSETUP_B_FALL_A_0 q_setup_b_fall_a_0 0 in_setup_b_fall_a_0 clk high vpwr 0 ebp_xdfrbpq_1
CSETUP_B_FALL_A_0 q_setup_b_fall_a_0 0 {load}

* SETUP, B FALLS, A = 1, Q RISES
VSETUP_B_FALL_A_1 in_setup_b_fall_a_1 0 PWL(0 {vdd} {edge-setup_b_fall_a_1-ramp/2} {vdd} {edge-setup_b_fall_a_1+ramp/2} 0)
XSETUP_B_FALL_A_1 q_setup_b_fall_a_1 high in_setup_b_fall_a_1 clk high vpwr 0 ebp_xdfrbpq_1
CSETUP_B_FALL_A_1 q_setup_b_fall_a_1 0 {load}

* HOLD, A RISES, B = 0, Q FALLS
VHOLD_A_RISE_B_0 in_hold_a_rise_b_0 0 PWL(0 {vdd} {before-ramp/2} {vdd} {before+ramp/2} 0
+ {edge+hold_a_rise_b_0-ramp/2} 0 {edge+hold_a_rise_b_0+ramp/2} {vdd})
XHOLD_A_RISE_B_0 q_hold_a_rise_b_0 in_hold_a_rise_b_0 0 clk high vpwr 0 ebp_xdfrbpq_1
CHOLD_A_RISE_B_0 q_hold_a_rise_b_0 0 {load}

* HOLD, A RISES, B = 1, Q RISES
VHOLD_A_RISE_B_1 in_hold_a_rise_b_1 0 PWL(0 {vdd} {before-ramp/2} {vdd} {before+ramp/2} 0
+ {edge+hold_a_rise_b_1-ramp/2} 0 {edge+hold_a_rise_b_1+ramp/2} {vdd})
XHOLD_A_RISE_B_1 q_hold_a_rise_b_1 in_hold_a_rise_b_1 high clk high vpwr 0 ebp_xdfrbpq_1
CHOLD_A_RISE_B_1 q_hold_a_rise_b_1 0 {load}

* HOLD, A FALLS, B = 0, Q RISES
VHOLD_A_FALL_B_0 in_hold_a_fall_b_0 0 PWL(0 0 {before-ramp/2} 0 {before+ramp/2} {vdd}
+ {edge+hold_a_fall_b_0-ramp/2} {vdd} {edge+hold_a_fall_b_0+ramp/2} 0)
XHOLD_A_FALL_B_0 q_hold_a_fall_b_0 in_hold_a_fall_b_0 0 clk high vpwr 0 ebp_xdfrbpq_1
CHOLD_A_FALL_B_0 q_hold_a_fall_b_0 0 {load}

* HOLD, A FALLS, B = 1, Q FALLS
VHOLD_A_FALL_B_1 in_hold_a_fall_b_1 0 PWL(0 0 {before-ramp/2} 0 {before+ramp/2} {vdd}
+ {edge+hold_a_fall_b_1-ramp/2} {vdd} {edge+hold_a_fall_b_1+ramp/2} 0)
XHOLD_A_FALL_B_1 q_hold_a_fall_b_1 in_hold_a_fall_b_1 high clk high vpwr 0 ebp_xdfrbpq_1
CHOLD_A_FALL_B_1 q_hold_a_fall_b_1 0 {load}

* HOLD, B RISES, A = 0, Q FALLS
VHOLD_B_RISE_A_0 in_hold_b_rise_a_0 0 PWL(0 {vdd} {before-ramp/2} {vdd} {before+ramp/2} 0
+ {edge+hold_b_rise_a_0-ramp/2} 0 {edge+hold_b_rise_a_0+ramp/2} {vdd})
XHOLD_B_RISE_A_0 q_hold_b_rise_a_0 0 in_hold_b_rise_a_0 clk high vpwr 0 ebp_xdfrbpq_1
CHOLD_B_RISE_A_0 q_hold_b_rise_a_0 0 {load}

* HOLD, B RISES, A = 1, Q RISES
VHOLD_B_RISE_A_1 in_hold_b_rise_a_1 0 PWL(0 {vdd} {before-ramp/2} {vdd} {before+ramp/2} 0
+ {edge+hold_b_rise_a_1-ramp/2} 0 {edge+hold_b_rise_a_1+ramp/2} {vdd})
XHOLD_B_RISE_A_1 q_hold_b_rise_a_1 high in_hold_b_rise_a_1 clk high vpwr 0 ebp_xdfrbpq_1
CHOLD_B_RISE_A_1 q_hold_b_rise_a_1 0 {load}

* HOLD, B FALLS, A = 0, Q RISES
VHOLD_B_FALL_A_0 in_hold_b_fall_a_0 0 PWL(0 0 {before-ramp/2} 0 {before+ramp/2} {vdd}
+ {edge+hold_b_fall_a_0-ramp/2} {vdd} {edge+hold_b_fall_a_0+ramp/2} 0)
XHOLD_B_FALL_A_0 q_hold_b_fall_a_0 0 in_hold_b_fall_a_0 clk high vpwr 0 ebp_xdfrbpq_1
CHOLD_B_FALL_A_0 q_hold_b_fall_a_0 0 {load}

* HOLD, B FALLS, A = 1, Q FALLS
VHOLD_B_FALL_A_1 in_hold_b_fall_a_1 0 PWL(0 0 {before-ramp/2} 0 {before+ramp/2} {vdd}
+ {edge+hold_b_fall_a_1-ramp/2} {vdd} {edge+hold_b_fall_a_1+ramp/2} 0)
XHOLD_B_FALL_A_1 q_hold_b_fall_a_1 high in_hold_b_fall_a_1 clk high vpwr 0 ebp_xdfrbpq_1
CHOLD_B_FALL_A_1 q_hold_b_fall_a_1 0 {load}

.control
set num_threads=1
tran 1p 3.45n 0 10p
let sample_rise = edge + limit_rise
let sample_fall = edge + limit_fall
* A measure named as a node would hide the node from the measures after it, hence the prefixes.
meas tran at_limit_setup_a_rise_b_0 find v(q_setup_a_rise_b_0) at=$&sample_rise
meas tran at_limit_setup_a_rise_b_1 find v(q_setup_a_rise_b_1) at=$&sample_fall
meas tran at_limit_setup_a_fall_b_0 find v(q_setup_a_fall_b_0) at=$&sample_fall
meas tran at_limit_setup_a_fall_b_1 find v(q_setup_a_fall_b_1) at=$&sample_rise
meas tran at_limit_setup_b_rise_a_0 find v(q_setup_b_rise_a_0) at=$&sample_rise
meas tran at_limit_setup_b_rise_a_1 find v(q_setup_b_rise_a_1) at=$&sample_fall
meas tran at_limit_setup_b_fall_a_0 find v(q_setup_b_fall_a_0) at=$&sample_fall
meas tran at_limit_setup_b_fall_a_1 find v(q_setup_b_fall_a_1) at=$&sample_rise
meas tran at_limit_hold_a_rise_b_0 find v(q_hold_a_rise_b_0) at=$&sample_fall
meas tran at_limit_hold_a_rise_b_1 find v(q_hold_a_rise_b_1) at=$&sample_rise
meas tran at_limit_hold_a_fall_b_0 find v(q_hold_a_fall_b_0) at=$&sample_rise
meas tran at_limit_hold_a_fall_b_1 find v(q_hold_a_fall_b_1) at=$&sample_fall
meas tran at_limit_hold_b_rise_a_0 find v(q_hold_b_rise_a_0) at=$&sample_fall
meas tran at_limit_hold_b_rise_a_1 find v(q_hold_b_rise_a_1) at=$&sample_rise
meas tran at_limit_hold_b_fall_a_0 find v(q_hold_b_fall_a_0) at=$&sample_rise
meas tran at_limit_hold_b_fall_a_1 find v(q_hold_b_fall_a_1) at=$&sample_fall
meas tran at_late_setup_a_rise_b_0 find v(q_setup_a_rise_b_0) at=$&late
meas tran at_late_setup_a_rise_b_1 find v(q_setup_a_rise_b_1) at=$&late
meas tran at_late_setup_a_fall_b_0 find v(q_setup_a_fall_b_0) at=$&late
meas tran at_late_setup_a_fall_b_1 find v(q_setup_a_fall_b_1) at=$&late
meas tran at_late_setup_b_rise_a_0 find v(q_setup_b_rise_a_0) at=$&late
meas tran at_late_setup_b_rise_a_1 find v(q_setup_b_rise_a_1) at=$&late
meas tran at_late_setup_b_fall_a_0 find v(q_setup_b_fall_a_0) at=$&late
meas tran at_late_setup_b_fall_a_1 find v(q_setup_b_fall_a_1) at=$&late
meas tran at_late_hold_a_rise_b_0 find v(q_hold_a_rise_b_0) at=$&late
meas tran at_late_hold_a_rise_b_1 find v(q_hold_a_rise_b_1) at=$&late
meas tran at_late_hold_a_fall_b_0 find v(q_hold_a_fall_b_0) at=$&late
meas tran at_late_hold_a_fall_b_1 find v(q_hold_a_fall_b_1) at=$&late
meas tran at_late_hold_b_rise_a_0 find v(q_hold_b_rise_a_0) at=$&late
meas tran at_late_hold_b_rise_a_1 find v(q_hold_b_rise_a_1) at=$&late
meas tran at_late_hold_b_fall_a_0 find v(q_hold_b_fall_a_0) at=$&late
meas tran at_late_hold_b_fall_a_1 find v(q_hold_b_fall_a_1) at=$&late
.endc
