* ebp_ser2_1 setup and hold, one flip-flop for each data pin, edge and side state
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
.param setup_d0_rise_d1_0=0.4n
.param setup_d0_rise_d1_1=0.4n
.param setup_d0_fall_d1_0=0.4n
.param setup_d0_fall_d1_1=0.4n
.param setup_d1_rise_d0_0=0.4n
.param setup_d1_rise_d0_1=0.4n
.param setup_d1_fall_d0_0=0.4n
.param setup_d1_fall_d0_1=0.4n
.param setup_s_rise_01=0.4n
.param setup_s_rise_10=0.4n
.param setup_s_fall_01=0.4n
.param setup_s_fall_10=0.4n
.param hold_d0_rise_d1_0=0.4n
.param hold_d0_rise_d1_1=0.4n
.param hold_d0_fall_d1_0=0.4n
.param hold_d0_fall_d1_1=0.4n
.param hold_d1_rise_d0_0=0.4n
.param hold_d1_rise_d0_1=0.4n
.param hold_d1_fall_d0_0=0.4n
.param hold_d1_fall_d0_1=0.4n
.param hold_s_rise_01=0.4n
.param hold_s_rise_10=0.4n
.param hold_s_fall_01=0.4n
.param hold_s_fall_10=0.4n

* SUPPLY AND CLOCK
VDD vpwr 0 {vdd}
VHIGH high 0 {vdd}
VCLK clk 0 PWL(0 0 {0.5n-ramp/2} 0 {0.5n+ramp/2} {vdd} {1.5n-ramp/2} {vdd} {1.5n+ramp/2} 0
+ {edge-ramp/2} 0 {edge+ramp/2} {vdd})

* SETUP, D0 RISES, S = 0, D1 = 0, Q RISES
VSETUP_D0_RISE_D1_0 in_setup_d0_rise_d1_0 0 PWL(0 0 {edge-setup_d0_rise_d1_0-ramp/2} 0 {edge-setup_d0_rise_d1_0+ramp/2} {vdd})
XSETUP_D0_RISE_D1_0 q_setup_d0_rise_d1_0 in_setup_d0_rise_d1_0 0 0 clk vpwr 0 ebp_ser2_1
CSETUP_D0_RISE_D1_0 q_setup_d0_rise_d1_0 0 {load}

* SETUP, D0 RISES, S = 0, D1 = 1, Q RISES
VSETUP_D0_RISE_D1_1 in_setup_d0_rise_d1_1 0 PWL(0 0 {edge-setup_d0_rise_d1_1-ramp/2} 0 {edge-setup_d0_rise_d1_1+ramp/2} {vdd})
XSETUP_D0_RISE_D1_1 q_setup_d0_rise_d1_1 in_setup_d0_rise_d1_1 high 0 clk vpwr 0 ebp_ser2_1
CSETUP_D0_RISE_D1_1 q_setup_d0_rise_d1_1 0 {load}

* SETUP, D0 FALLS, S = 0, D1 = 0, Q FALLS
VSETUP_D0_FALL_D1_0 in_setup_d0_fall_d1_0 0 PWL(0 {vdd} {edge-setup_d0_fall_d1_0-ramp/2} {vdd} {edge-setup_d0_fall_d1_0+ramp/2} 0)
XSETUP_D0_FALL_D1_0 q_setup_d0_fall_d1_0 in_setup_d0_fall_d1_0 0 0 clk vpwr 0 ebp_ser2_1
CSETUP_D0_FALL_D1_0 q_setup_d0_fall_d1_0 0 {load}

* SETUP, D0 FALLS, S = 0, D1 = 1, Q FALLS
VSETUP_D0_FALL_D1_1 in_setup_d0_fall_d1_1 0 PWL(0 {vdd} {edge-setup_d0_fall_d1_1-ramp/2} {vdd} {edge-setup_d0_fall_d1_1+ramp/2} 0)
XSETUP_D0_FALL_D1_1 q_setup_d0_fall_d1_1 in_setup_d0_fall_d1_1 high 0 clk vpwr 0 ebp_ser2_1
CSETUP_D0_FALL_D1_1 q_setup_d0_fall_d1_1 0 {load}

* SETUP, D1 RISES, S = 1, D0 = 0, Q RISES
VSETUP_D1_RISE_D0_0 in_setup_d1_rise_d0_0 0 PWL(0 0 {edge-setup_d1_rise_d0_0-ramp/2} 0 {edge-setup_d1_rise_d0_0+ramp/2} {vdd})
XSETUP_D1_RISE_D0_0 q_setup_d1_rise_d0_0 0 in_setup_d1_rise_d0_0 high clk vpwr 0 ebp_ser2_1
CSETUP_D1_RISE_D0_0 q_setup_d1_rise_d0_0 0 {load}

* SETUP, D1 RISES, S = 1, D0 = 1, Q RISES
VSETUP_D1_RISE_D0_1 in_setup_d1_rise_d0_1 0 PWL(0 0 {edge-setup_d1_rise_d0_1-ramp/2} 0 {edge-setup_d1_rise_d0_1+ramp/2} {vdd})
XSETUP_D1_RISE_D0_1 q_setup_d1_rise_d0_1 high in_setup_d1_rise_d0_1 high clk vpwr 0 ebp_ser2_1
CSETUP_D1_RISE_D0_1 q_setup_d1_rise_d0_1 0 {load}

* SETUP, D1 FALLS, S = 1, D0 = 0, Q FALLS
VSETUP_D1_FALL_D0_0 in_setup_d1_fall_d0_0 0 PWL(0 {vdd} {edge-setup_d1_fall_d0_0-ramp/2} {vdd} {edge-setup_d1_fall_d0_0+ramp/2} 0)
XSETUP_D1_FALL_D0_0 q_setup_d1_fall_d0_0 0 in_setup_d1_fall_d0_0 high clk vpwr 0 ebp_ser2_1
CSETUP_D1_FALL_D0_0 q_setup_d1_fall_d0_0 0 {load}

* SETUP, D1 FALLS, S = 1, D0 = 1, Q FALLS
VSETUP_D1_FALL_D0_1 in_setup_d1_fall_d0_1 0 PWL(0 {vdd} {edge-setup_d1_fall_d0_1-ramp/2} {vdd} {edge-setup_d1_fall_d0_1+ramp/2} 0)
XSETUP_D1_FALL_D0_1 q_setup_d1_fall_d0_1 high in_setup_d1_fall_d0_1 high clk vpwr 0 ebp_ser2_1
CSETUP_D1_FALL_D0_1 q_setup_d1_fall_d0_1 0 {load}

* SETUP, S RISES, D0 = 0, D1 = 1, Q RISES
VSETUP_S_RISE_01 in_setup_s_rise_01 0 PWL(0 0 {edge-setup_s_rise_01-ramp/2} 0 {edge-setup_s_rise_01+ramp/2} {vdd})
XSETUP_S_RISE_01 q_setup_s_rise_01 0 high in_setup_s_rise_01 clk vpwr 0 ebp_ser2_1
CSETUP_S_RISE_01 q_setup_s_rise_01 0 {load}

* SETUP, S RISES, D0 = 1, D1 = 0, Q FALLS
VSETUP_S_RISE_10 in_setup_s_rise_10 0 PWL(0 0 {edge-setup_s_rise_10-ramp/2} 0 {edge-setup_s_rise_10+ramp/2} {vdd})
XSETUP_S_RISE_10 q_setup_s_rise_10 high 0 in_setup_s_rise_10 clk vpwr 0 ebp_ser2_1
CSETUP_S_RISE_10 q_setup_s_rise_10 0 {load}

* SETUP, S FALLS, D0 = 0, D1 = 1, Q FALLS
VSETUP_S_FALL_01 in_setup_s_fall_01 0 PWL(0 {vdd} {edge-setup_s_fall_01-ramp/2} {vdd} {edge-setup_s_fall_01+ramp/2} 0)
XSETUP_S_FALL_01 q_setup_s_fall_01 0 high in_setup_s_fall_01 clk vpwr 0 ebp_ser2_1
CSETUP_S_FALL_01 q_setup_s_fall_01 0 {load}

* SETUP, S FALLS, D0 = 1, D1 = 0, Q RISES
VSETUP_S_FALL_10 in_setup_s_fall_10 0 PWL(0 {vdd} {edge-setup_s_fall_10-ramp/2} {vdd} {edge-setup_s_fall_10+ramp/2} 0)
XSETUP_S_FALL_10 q_setup_s_fall_10 high 0 in_setup_s_fall_10 clk vpwr 0 ebp_ser2_1
CSETUP_S_FALL_10 q_setup_s_fall_10 0 {load}

* HOLD, D0 RISES, S = 0, D1 = 0, Q FALLS
VHOLD_D0_RISE_D1_0 in_hold_d0_rise_d1_0 0 PWL(0 {vdd} {before-ramp/2} {vdd} {before+ramp/2} 0
+ {edge+hold_d0_rise_d1_0-ramp/2} 0 {edge+hold_d0_rise_d1_0+ramp/2} {vdd})
XHOLD_D0_RISE_D1_0 q_hold_d0_rise_d1_0 in_hold_d0_rise_d1_0 0 0 clk vpwr 0 ebp_ser2_1
CHOLD_D0_RISE_D1_0 q_hold_d0_rise_d1_0 0 {load}

* HOLD, D0 RISES, S = 0, D1 = 1, Q FALLS
VHOLD_D0_RISE_D1_1 in_hold_d0_rise_d1_1 0 PWL(0 {vdd} {before-ramp/2} {vdd} {before+ramp/2} 0
+ {edge+hold_d0_rise_d1_1-ramp/2} 0 {edge+hold_d0_rise_d1_1+ramp/2} {vdd})
XHOLD_D0_RISE_D1_1 q_hold_d0_rise_d1_1 in_hold_d0_rise_d1_1 high 0 clk vpwr 0 ebp_ser2_1
CHOLD_D0_RISE_D1_1 q_hold_d0_rise_d1_1 0 {load}

* HOLD, D0 FALLS, S = 0, D1 = 0, Q RISES
VHOLD_D0_FALL_D1_0 in_hold_d0_fall_d1_0 0 PWL(0 0 {before-ramp/2} 0 {before+ramp/2} {vdd}
+ {edge+hold_d0_fall_d1_0-ramp/2} {vdd} {edge+hold_d0_fall_d1_0+ramp/2} 0)
XHOLD_D0_FALL_D1_0 q_hold_d0_fall_d1_0 in_hold_d0_fall_d1_0 0 0 clk vpwr 0 ebp_ser2_1
CHOLD_D0_FALL_D1_0 q_hold_d0_fall_d1_0 0 {load}

* HOLD, D0 FALLS, S = 0, D1 = 1, Q RISES
VHOLD_D0_FALL_D1_1 in_hold_d0_fall_d1_1 0 PWL(0 0 {before-ramp/2} 0 {before+ramp/2} {vdd}
+ {edge+hold_d0_fall_d1_1-ramp/2} {vdd} {edge+hold_d0_fall_d1_1+ramp/2} 0)
XHOLD_D0_FALL_D1_1 q_hold_d0_fall_d1_1 in_hold_d0_fall_d1_1 high 0 clk vpwr 0 ebp_ser2_1
CHOLD_D0_FALL_D1_1 q_hold_d0_fall_d1_1 0 {load}

* HOLD, D1 RISES, S = 1, D0 = 0, Q FALLS
VHOLD_D1_RISE_D0_0 in_hold_d1_rise_d0_0 0 PWL(0 {vdd} {before-ramp/2} {vdd} {before+ramp/2} 0
+ {edge+hold_d1_rise_d0_0-ramp/2} 0 {edge+hold_d1_rise_d0_0+ramp/2} {vdd})
XHOLD_D1_RISE_D0_0 q_hold_d1_rise_d0_0 0 in_hold_d1_rise_d0_0 high clk vpwr 0 ebp_ser2_1
CHOLD_D1_RISE_D0_0 q_hold_d1_rise_d0_0 0 {load}

* HOLD, D1 RISES, S = 1, D0 = 1, Q FALLS
VHOLD_D1_RISE_D0_1 in_hold_d1_rise_d0_1 0 PWL(0 {vdd} {before-ramp/2} {vdd} {before+ramp/2} 0
+ {edge+hold_d1_rise_d0_1-ramp/2} 0 {edge+hold_d1_rise_d0_1+ramp/2} {vdd})
XHOLD_D1_RISE_D0_1 q_hold_d1_rise_d0_1 high in_hold_d1_rise_d0_1 high clk vpwr 0 ebp_ser2_1
CHOLD_D1_RISE_D0_1 q_hold_d1_rise_d0_1 0 {load}

* HOLD, D1 FALLS, S = 1, D0 = 0, Q RISES
VHOLD_D1_FALL_D0_0 in_hold_d1_fall_d0_0 0 PWL(0 0 {before-ramp/2} 0 {before+ramp/2} {vdd}
+ {edge+hold_d1_fall_d0_0-ramp/2} {vdd} {edge+hold_d1_fall_d0_0+ramp/2} 0)
XHOLD_D1_FALL_D0_0 q_hold_d1_fall_d0_0 0 in_hold_d1_fall_d0_0 high clk vpwr 0 ebp_ser2_1
CHOLD_D1_FALL_D0_0 q_hold_d1_fall_d0_0 0 {load}

* HOLD, D1 FALLS, S = 1, D0 = 1, Q RISES
VHOLD_D1_FALL_D0_1 in_hold_d1_fall_d0_1 0 PWL(0 0 {before-ramp/2} 0 {before+ramp/2} {vdd}
+ {edge+hold_d1_fall_d0_1-ramp/2} {vdd} {edge+hold_d1_fall_d0_1+ramp/2} 0)
XHOLD_D1_FALL_D0_1 q_hold_d1_fall_d0_1 high in_hold_d1_fall_d0_1 high clk vpwr 0 ebp_ser2_1
CHOLD_D1_FALL_D0_1 q_hold_d1_fall_d0_1 0 {load}

* HOLD, S RISES, D0 = 0, D1 = 1, Q FALLS
VHOLD_S_RISE_01 in_hold_s_rise_01 0 PWL(0 {vdd} {before-ramp/2} {vdd} {before+ramp/2} 0
+ {edge+hold_s_rise_01-ramp/2} 0 {edge+hold_s_rise_01+ramp/2} {vdd})
XHOLD_S_RISE_01 q_hold_s_rise_01 0 high in_hold_s_rise_01 clk vpwr 0 ebp_ser2_1
CHOLD_S_RISE_01 q_hold_s_rise_01 0 {load}

* HOLD, S RISES, D0 = 1, D1 = 0, Q RISES
VHOLD_S_RISE_10 in_hold_s_rise_10 0 PWL(0 {vdd} {before-ramp/2} {vdd} {before+ramp/2} 0
+ {edge+hold_s_rise_10-ramp/2} 0 {edge+hold_s_rise_10+ramp/2} {vdd})
XHOLD_S_RISE_10 q_hold_s_rise_10 high 0 in_hold_s_rise_10 clk vpwr 0 ebp_ser2_1
CHOLD_S_RISE_10 q_hold_s_rise_10 0 {load}

* HOLD, S FALLS, D0 = 0, D1 = 1, Q RISES
VHOLD_S_FALL_01 in_hold_s_fall_01 0 PWL(0 0 {before-ramp/2} 0 {before+ramp/2} {vdd}
+ {edge+hold_s_fall_01-ramp/2} {vdd} {edge+hold_s_fall_01+ramp/2} 0)
XHOLD_S_FALL_01 q_hold_s_fall_01 0 high in_hold_s_fall_01 clk vpwr 0 ebp_ser2_1
CHOLD_S_FALL_01 q_hold_s_fall_01 0 {load}

* HOLD, S FALLS, D0 = 1, D1 = 0, Q FALLS
VHOLD_S_FALL_10 in_hold_s_fall_10 0 PWL(0 0 {before-ramp/2} 0 {before+ramp/2} {vdd}
+ {edge+hold_s_fall_10-ramp/2} {vdd} {edge+hold_s_fall_10+ramp/2} 0)
XHOLD_S_FALL_10 q_hold_s_fall_10 high 0 in_hold_s_fall_10 clk vpwr 0 ebp_ser2_1
CHOLD_S_FALL_10 q_hold_s_fall_10 0 {load}

.control
set num_threads=1
tran 1p 3.45n 0 10p
let sample_rise = edge + limit_rise
let sample_fall = edge + limit_fall
* A measure named as a node would hide the node from the measures after it, hence the prefixes.
meas tran at_limit_setup_d0_rise_d1_0 find v(q_setup_d0_rise_d1_0) at=$&sample_rise
meas tran at_limit_setup_d0_rise_d1_1 find v(q_setup_d0_rise_d1_1) at=$&sample_rise
meas tran at_limit_setup_d0_fall_d1_0 find v(q_setup_d0_fall_d1_0) at=$&sample_fall
meas tran at_limit_setup_d0_fall_d1_1 find v(q_setup_d0_fall_d1_1) at=$&sample_fall
meas tran at_limit_setup_d1_rise_d0_0 find v(q_setup_d1_rise_d0_0) at=$&sample_rise
meas tran at_limit_setup_d1_rise_d0_1 find v(q_setup_d1_rise_d0_1) at=$&sample_rise
meas tran at_limit_setup_d1_fall_d0_0 find v(q_setup_d1_fall_d0_0) at=$&sample_fall
meas tran at_limit_setup_d1_fall_d0_1 find v(q_setup_d1_fall_d0_1) at=$&sample_fall
meas tran at_limit_setup_s_rise_01 find v(q_setup_s_rise_01) at=$&sample_rise
meas tran at_limit_setup_s_rise_10 find v(q_setup_s_rise_10) at=$&sample_fall
meas tran at_limit_setup_s_fall_01 find v(q_setup_s_fall_01) at=$&sample_fall
meas tran at_limit_setup_s_fall_10 find v(q_setup_s_fall_10) at=$&sample_rise
meas tran at_limit_hold_d0_rise_d1_0 find v(q_hold_d0_rise_d1_0) at=$&sample_fall
meas tran at_limit_hold_d0_rise_d1_1 find v(q_hold_d0_rise_d1_1) at=$&sample_fall
meas tran at_limit_hold_d0_fall_d1_0 find v(q_hold_d0_fall_d1_0) at=$&sample_rise
meas tran at_limit_hold_d0_fall_d1_1 find v(q_hold_d0_fall_d1_1) at=$&sample_rise
meas tran at_limit_hold_d1_rise_d0_0 find v(q_hold_d1_rise_d0_0) at=$&sample_fall
meas tran at_limit_hold_d1_rise_d0_1 find v(q_hold_d1_rise_d0_1) at=$&sample_fall
meas tran at_limit_hold_d1_fall_d0_0 find v(q_hold_d1_fall_d0_0) at=$&sample_rise
meas tran at_limit_hold_d1_fall_d0_1 find v(q_hold_d1_fall_d0_1) at=$&sample_rise
meas tran at_limit_hold_s_rise_01 find v(q_hold_s_rise_01) at=$&sample_fall
meas tran at_limit_hold_s_rise_10 find v(q_hold_s_rise_10) at=$&sample_rise
meas tran at_limit_hold_s_fall_01 find v(q_hold_s_fall_01) at=$&sample_rise
meas tran at_limit_hold_s_fall_10 find v(q_hold_s_fall_10) at=$&sample_fall
meas tran at_late_setup_d0_rise_d1_0 find v(q_setup_d0_rise_d1_0) at=$&late
meas tran at_late_setup_d0_rise_d1_1 find v(q_setup_d0_rise_d1_1) at=$&late
meas tran at_late_setup_d0_fall_d1_0 find v(q_setup_d0_fall_d1_0) at=$&late
meas tran at_late_setup_d0_fall_d1_1 find v(q_setup_d0_fall_d1_1) at=$&late
meas tran at_late_setup_d1_rise_d0_0 find v(q_setup_d1_rise_d0_0) at=$&late
meas tran at_late_setup_d1_rise_d0_1 find v(q_setup_d1_rise_d0_1) at=$&late
meas tran at_late_setup_d1_fall_d0_0 find v(q_setup_d1_fall_d0_0) at=$&late
meas tran at_late_setup_d1_fall_d0_1 find v(q_setup_d1_fall_d0_1) at=$&late
meas tran at_late_setup_s_rise_01 find v(q_setup_s_rise_01) at=$&late
meas tran at_late_setup_s_rise_10 find v(q_setup_s_rise_10) at=$&late
meas tran at_late_setup_s_fall_01 find v(q_setup_s_fall_01) at=$&late
meas tran at_late_setup_s_fall_10 find v(q_setup_s_fall_10) at=$&late
meas tran at_late_hold_d0_rise_d1_0 find v(q_hold_d0_rise_d1_0) at=$&late
meas tran at_late_hold_d0_rise_d1_1 find v(q_hold_d0_rise_d1_1) at=$&late
meas tran at_late_hold_d0_fall_d1_0 find v(q_hold_d0_fall_d1_0) at=$&late
meas tran at_late_hold_d0_fall_d1_1 find v(q_hold_d0_fall_d1_1) at=$&late
meas tran at_late_hold_d1_rise_d0_0 find v(q_hold_d1_rise_d0_0) at=$&late
meas tran at_late_hold_d1_rise_d0_1 find v(q_hold_d1_rise_d0_1) at=$&late
meas tran at_late_hold_d1_fall_d0_0 find v(q_hold_d1_fall_d0_0) at=$&late
meas tran at_late_hold_d1_fall_d0_1 find v(q_hold_d1_fall_d0_1) at=$&late
meas tran at_late_hold_s_rise_01 find v(q_hold_s_rise_01) at=$&late
meas tran at_late_hold_s_rise_10 find v(q_hold_s_rise_10) at=$&late
meas tran at_late_hold_s_fall_01 find v(q_hold_s_fall_01) at=$&late
meas tran at_late_hold_s_fall_10 find v(q_hold_s_fall_10) at=$&late
.endc
