* ebp_ser2_1 hold of D0 at a data slew of 0.0186 ns and a CLK slew of 2.5074 ns, S low
* A rise case holds D0 low and lets it rise after CLK, so the edge must store 0. A fall case holds D0
* high and lets it fall, so the edge must store 1. Each case runs with D1 at 0 and 1, with Q changing at
* the edge and with Q already at the level, 0.02 ns after and 0.02 ns before the tabled hold.
.option method=gear
.param hold_rise=HOLD_RISE_NS*1n
.param hold_fall=HOLD_FALL_NS*1n
.param margin=0.02n
* The ramps are linear, so a 0 % to 100 % time is the 20 % to 80 % time over 0.6.
.param dramp={0.0186n/0.6}
.param cramp={2.5074n/0.6}
.param edge=6n

* SUPPLY AND CLOCK
* The fast rise at 0.2 ns stores D0's first level, the slow one at edge the held level.
VDD vdd 0 1.2
VCLK clk 0 PWL(0 0 {0.2n-dramp/2} 0 {0.2n+dramp/2} 1.2 {0.6n-dramp/2} 1.2 {0.6n+dramp/2} 0 {edge-cramp/2} 0
+ {edge+cramp/2} 1.2)
VHIGH high 0 1.2

* RISE CASES
VD0_rise_change_after_d10 d0_rise_change_after_d10 0 PWL(0 1.2 1n 1.2 {1n+dramp} 0 {edge+hold_rise+margin-dramp/2} 0 {edge+hold_rise+margin+dramp/2} 1.2)
Xrise_change_after_d10 q_rise_change_after_d10 d0_rise_change_after_d10 0 0 clk vdd 0 ebp_ser2_1
Crise_change_after_d10 q_rise_change_after_d10 0 23.4f
VD0_rise_change_after_d11 d0_rise_change_after_d11 0 PWL(0 1.2 1n 1.2 {1n+dramp} 0 {edge+hold_rise+margin-dramp/2} 0 {edge+hold_rise+margin+dramp/2} 1.2)
Xrise_change_after_d11 q_rise_change_after_d11 d0_rise_change_after_d11 high 0 clk vdd 0 ebp_ser2_1
Crise_change_after_d11 q_rise_change_after_d11 0 23.4f
VD0_rise_change_before_d10 d0_rise_change_before_d10 0 PWL(0 1.2 1n 1.2 {1n+dramp} 0 {edge+hold_rise-margin-dramp/2} 0 {edge+hold_rise-margin+dramp/2} 1.2)
Xrise_change_before_d10 q_rise_change_before_d10 d0_rise_change_before_d10 0 0 clk vdd 0 ebp_ser2_1
Crise_change_before_d10 q_rise_change_before_d10 0 23.4f
VD0_rise_change_before_d11 d0_rise_change_before_d11 0 PWL(0 1.2 1n 1.2 {1n+dramp} 0 {edge+hold_rise-margin-dramp/2} 0 {edge+hold_rise-margin+dramp/2} 1.2)
Xrise_change_before_d11 q_rise_change_before_d11 d0_rise_change_before_d11 high 0 clk vdd 0 ebp_ser2_1
Crise_change_before_d11 q_rise_change_before_d11 0 23.4f
VD0_rise_keep_after_d10 d0_rise_keep_after_d10 0 PWL(0 0 {edge+hold_rise+margin-dramp/2} 0 {edge+hold_rise+margin+dramp/2} 1.2)
Xrise_keep_after_d10 q_rise_keep_after_d10 d0_rise_keep_after_d10 0 0 clk vdd 0 ebp_ser2_1
Crise_keep_after_d10 q_rise_keep_after_d10 0 23.4f
VD0_rise_keep_after_d11 d0_rise_keep_after_d11 0 PWL(0 0 {edge+hold_rise+margin-dramp/2} 0 {edge+hold_rise+margin+dramp/2} 1.2)
Xrise_keep_after_d11 q_rise_keep_after_d11 d0_rise_keep_after_d11 high 0 clk vdd 0 ebp_ser2_1
Crise_keep_after_d11 q_rise_keep_after_d11 0 23.4f
VD0_rise_keep_before_d10 d0_rise_keep_before_d10 0 PWL(0 0 {edge+hold_rise-margin-dramp/2} 0 {edge+hold_rise-margin+dramp/2} 1.2)
Xrise_keep_before_d10 q_rise_keep_before_d10 d0_rise_keep_before_d10 0 0 clk vdd 0 ebp_ser2_1
Crise_keep_before_d10 q_rise_keep_before_d10 0 23.4f
VD0_rise_keep_before_d11 d0_rise_keep_before_d11 0 PWL(0 0 {edge+hold_rise-margin-dramp/2} 0 {edge+hold_rise-margin+dramp/2} 1.2)
Xrise_keep_before_d11 q_rise_keep_before_d11 d0_rise_keep_before_d11 high 0 clk vdd 0 ebp_ser2_1
Crise_keep_before_d11 q_rise_keep_before_d11 0 23.4f
VD0_settled_rise d0_settled_rise 0 PWL(0 1.2 1n 1.2 {1n+dramp} 0)
Xsettled_rise q_settled_rise d0_settled_rise 0 0 clk vdd 0 ebp_ser2_1
Csettled_rise q_settled_rise 0 23.4f

* FALL CASES
VD0_fall_change_after_d10 d0_fall_change_after_d10 0 PWL(0 0 1n 0 {1n+dramp} 1.2 {edge+hold_fall+margin-dramp/2} 1.2 {edge+hold_fall+margin+dramp/2} 0)
Xfall_change_after_d10 q_fall_change_after_d10 d0_fall_change_after_d10 0 0 clk vdd 0 ebp_ser2_1
Cfall_change_after_d10 q_fall_change_after_d10 0 23.4f
VD0_fall_change_after_d11 d0_fall_change_after_d11 0 PWL(0 0 1n 0 {1n+dramp} 1.2 {edge+hold_fall+margin-dramp/2} 1.2 {edge+hold_fall+margin+dramp/2} 0)
Xfall_change_after_d11 q_fall_change_after_d11 d0_fall_change_after_d11 high 0 clk vdd 0 ebp_ser2_1
Cfall_change_after_d11 q_fall_change_after_d11 0 23.4f
VD0_fall_change_before_d10 d0_fall_change_before_d10 0 PWL(0 0 1n 0 {1n+dramp} 1.2 {edge+hold_fall-margin-dramp/2} 1.2 {edge+hold_fall-margin+dramp/2} 0)
Xfall_change_before_d10 q_fall_change_before_d10 d0_fall_change_before_d10 0 0 clk vdd 0 ebp_ser2_1
Cfall_change_before_d10 q_fall_change_before_d10 0 23.4f
VD0_fall_change_before_d11 d0_fall_change_before_d11 0 PWL(0 0 1n 0 {1n+dramp} 1.2 {edge+hold_fall-margin-dramp/2} 1.2 {edge+hold_fall-margin+dramp/2} 0)
Xfall_change_before_d11 q_fall_change_before_d11 d0_fall_change_before_d11 high 0 clk vdd 0 ebp_ser2_1
Cfall_change_before_d11 q_fall_change_before_d11 0 23.4f
VD0_fall_keep_after_d10 d0_fall_keep_after_d10 0 PWL(0 1.2 {edge+hold_fall+margin-dramp/2} 1.2 {edge+hold_fall+margin+dramp/2} 0)
Xfall_keep_after_d10 q_fall_keep_after_d10 d0_fall_keep_after_d10 0 0 clk vdd 0 ebp_ser2_1
Cfall_keep_after_d10 q_fall_keep_after_d10 0 23.4f
VD0_fall_keep_after_d11 d0_fall_keep_after_d11 0 PWL(0 1.2 {edge+hold_fall+margin-dramp/2} 1.2 {edge+hold_fall+margin+dramp/2} 0)
Xfall_keep_after_d11 q_fall_keep_after_d11 d0_fall_keep_after_d11 high 0 clk vdd 0 ebp_ser2_1
Cfall_keep_after_d11 q_fall_keep_after_d11 0 23.4f
VD0_fall_keep_before_d10 d0_fall_keep_before_d10 0 PWL(0 1.2 {edge+hold_fall-margin-dramp/2} 1.2 {edge+hold_fall-margin+dramp/2} 0)
Xfall_keep_before_d10 q_fall_keep_before_d10 d0_fall_keep_before_d10 0 0 clk vdd 0 ebp_ser2_1
Cfall_keep_before_d10 q_fall_keep_before_d10 0 23.4f
VD0_fall_keep_before_d11 d0_fall_keep_before_d11 0 PWL(0 1.2 {edge+hold_fall-margin-dramp/2} 1.2 {edge+hold_fall-margin+dramp/2} 0)
Xfall_keep_before_d11 q_fall_keep_before_d11 d0_fall_keep_before_d11 high 0 clk vdd 0 ebp_ser2_1
Cfall_keep_before_d11 q_fall_keep_before_d11 0 23.4f
VD0_settled_fall d0_settled_fall 0 PWL(0 0 1n 0 {1n+dramp} 1.2)
Xsettled_fall q_settled_fall d0_settled_fall 0 0 clk vdd 0 ebp_ser2_1
Csettled_fall q_settled_fall 0 23.4f

.control
set num_threads=1
tran 1p 9.2n 0 10p
meas tran delay_rise trig v(clk) val=0.6 rise=2 targ v(q_settled_rise) val=0.6 fall=1
let limit_rise = 6e-9 + 1.1*delay_rise
meas tran delay_fall trig v(clk) val=0.6 rise=2 targ v(q_settled_fall) val=0.6 rise=1
let limit_fall = 6e-9 + 1.1*delay_fall
meas tran at_rise_change_after_d10 find v(q_rise_change_after_d10) at=$&limit_rise
meas tran end_rise_change_after_d10 find v(q_rise_change_after_d10) at=9.15n
meas tran at_rise_change_after_d11 find v(q_rise_change_after_d11) at=$&limit_rise
meas tran end_rise_change_after_d11 find v(q_rise_change_after_d11) at=9.15n
meas tran at_rise_change_before_d10 find v(q_rise_change_before_d10) at=$&limit_rise
meas tran end_rise_change_before_d10 find v(q_rise_change_before_d10) at=9.15n
meas tran at_rise_change_before_d11 find v(q_rise_change_before_d11) at=$&limit_rise
meas tran end_rise_change_before_d11 find v(q_rise_change_before_d11) at=9.15n
meas tran at_rise_keep_after_d10 find v(q_rise_keep_after_d10) at=8.59e-9
meas tran end_rise_keep_after_d10 find v(q_rise_keep_after_d10) at=9.15n
meas tran at_rise_keep_after_d11 find v(q_rise_keep_after_d11) at=8.59e-9
meas tran end_rise_keep_after_d11 find v(q_rise_keep_after_d11) at=9.15n
meas tran at_rise_keep_before_d10 find v(q_rise_keep_before_d10) at=8.59e-9
meas tran end_rise_keep_before_d10 find v(q_rise_keep_before_d10) at=9.15n
meas tran at_rise_keep_before_d11 find v(q_rise_keep_before_d11) at=8.59e-9
meas tran end_rise_keep_before_d11 find v(q_rise_keep_before_d11) at=9.15n
meas tran at_fall_change_after_d10 find v(q_fall_change_after_d10) at=$&limit_fall
meas tran end_fall_change_after_d10 find v(q_fall_change_after_d10) at=9.15n
meas tran at_fall_change_after_d11 find v(q_fall_change_after_d11) at=$&limit_fall
meas tran end_fall_change_after_d11 find v(q_fall_change_after_d11) at=9.15n
meas tran at_fall_change_before_d10 find v(q_fall_change_before_d10) at=$&limit_fall
meas tran end_fall_change_before_d10 find v(q_fall_change_before_d10) at=9.15n
meas tran at_fall_change_before_d11 find v(q_fall_change_before_d11) at=$&limit_fall
meas tran end_fall_change_before_d11 find v(q_fall_change_before_d11) at=9.15n
meas tran at_fall_keep_after_d10 find v(q_fall_keep_after_d10) at=8.59e-9
meas tran end_fall_keep_after_d10 find v(q_fall_keep_after_d10) at=9.15n
meas tran at_fall_keep_after_d11 find v(q_fall_keep_after_d11) at=8.59e-9
meas tran end_fall_keep_after_d11 find v(q_fall_keep_after_d11) at=9.15n
meas tran at_fall_keep_before_d10 find v(q_fall_keep_before_d10) at=8.59e-9
meas tran end_fall_keep_before_d10 find v(q_fall_keep_before_d10) at=9.15n
meas tran at_fall_keep_before_d11 find v(q_fall_keep_before_d11) at=8.59e-9
meas tran end_fall_keep_before_d11 find v(q_fall_keep_before_d11) at=9.15n
let rise_after_ok = (at_rise_change_after_d10 lt 0.6) & (end_rise_change_after_d10 lt 0.12) & (at_rise_change_after_d11 lt 0.6) & (end_rise_change_after_d11 lt 0.12) & (at_rise_keep_after_d10 lt 0.6) & (end_rise_keep_after_d10 lt 0.12) & (at_rise_keep_after_d11 lt 0.6) & (end_rise_keep_after_d11 lt 0.12)
let rise_before_ok = (at_rise_change_before_d10 lt 0.6) & (end_rise_change_before_d10 lt 0.12) & (at_rise_change_before_d11 lt 0.6) & (end_rise_change_before_d11 lt 0.12) & (at_rise_keep_before_d10 lt 0.6) & (end_rise_keep_before_d10 lt 0.12) & (at_rise_keep_before_d11 lt 0.6) & (end_rise_keep_before_d11 lt 0.12)
let fall_after_ok = (at_fall_change_after_d10 gt 0.6) & (end_fall_change_after_d10 gt 1.08) & (at_fall_change_after_d11 gt 0.6) & (end_fall_change_after_d11 gt 1.08) & (at_fall_keep_after_d10 gt 0.6) & (end_fall_keep_after_d10 gt 1.08) & (at_fall_keep_after_d11 gt 0.6) & (end_fall_keep_after_d11 gt 1.08)
let fall_before_ok = (at_fall_change_before_d10 gt 0.6) & (end_fall_change_before_d10 gt 1.08) & (at_fall_change_before_d11 gt 0.6) & (end_fall_change_before_d11 gt 1.08) & (at_fall_keep_before_d10 gt 0.6) & (end_fall_keep_before_d10 gt 1.08) & (at_fall_keep_before_d11 gt 0.6) & (end_fall_keep_before_d11 gt 1.08)
print rise_after_ok rise_before_ok fall_after_ok fall_before_ok
.endc
.end
