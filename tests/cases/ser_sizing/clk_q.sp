* ebp_ser2_1 and sg13g2_dfrbpq_1 CLK to Q through D1, from pulse sources against fixed clock times
.include sg13g2_stdcell.spice
.param ramp={0.0966n/0.6}
.param period=4n
.param delay=1n
* The clock's 50 % times, where its pulse has risen half its ramp
.param second_edge={delay+period+ramp/2}
.param third_edge={delay+2*period+ramp/2}
.csparam vdd={vdd}
.csparam second_edge={second_edge}
.csparam third_edge={third_edge}

* SOURCES
* D1 rises and falls in the middle of CLK's high phases, so the second clock edge stores 1 and the third 0.
VDD vpwr 0 {vdd}
VHIGH high 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} {delay} {ramp} {ramp} {period/2-ramp} {period})
VD d 0 PULSE(0 {vdd} {delay+period/2} {ramp} {ramp} {period} {2*period})

* FLIP-FLOPS
* Ours stores D1 with S = 1 and D0 = 0, and the kit flip-flop's RESET_B is high.
XOURS q_ours 0 d high clk vpwr 0 ebp_ser2_1
CQOURS q_ours 0 23.4f
XKIT q_kit clk d high vpwr 0 sg13g2_dfrbpq_1
CQKIT q_kit 0 23.4f

.control
set num_threads=1
tran 1p 10.5n 0 5p
let half = vdd/2
meas tran q_rises_at when v(q_ours)=$&half rise=1 td=5n
meas tran q_falls_at when v(q_ours)=$&half fall=1 td=9n
meas tran kit_q_rises_at when v(q_kit)=$&half rise=1 td=5n
meas tran kit_q_falls_at when v(q_kit)=$&half fall=1 td=9n
let separate_clk_q_rise = q_rises_at - second_edge
let separate_clk_q_fall = q_falls_at - third_edge
let separate_kit_clk_q_rise = kit_q_rises_at - second_edge
let separate_kit_clk_q_fall = kit_q_falls_at - third_edge
print separate_clk_q_rise separate_clk_q_fall separate_kit_clk_q_rise separate_kit_clk_q_fall
.endc
