* ebp_ser2_1 beside sg13g2_dfrbpq_1, CLK to Q and CLK charge, and sg13g2_mux2_1's delays
.include sg13g2_stdcell.spice
.param slew=0.0966n
* The ramp is linear, so its 0 % to 100 % time is the 20 % to 80 % time over 0.6.
.param ramp={slew/0.6}
.param load=23.4f
.csparam vdd={vdd}
.csparam ramp={ramp}

* SUPPLY AND INPUTS
* Every ramp is centred on its 50 % time. CLK rises at 0.5, 2.5 and 4.5 ns and falls at 1.5 and 3.5 ns.
* DATA rises at 1 ns and falls at 3 ns, so the rise at 2.5 ns stores 1 and the rise at 4.5 ns stores 0.
* Each flip-flop's CLK has a source of its own, so that its charge can be read apart.
VDD vpwr 0 {vdd}
VHIGH high 0 {vdd}
VCLKOURS clk_ours 0 PWL(0 0 {0.5n-ramp/2} 0 {0.5n+ramp/2} {vdd} {1.5n-ramp/2} {vdd} {1.5n+ramp/2} 0
+ {2.5n-ramp/2} 0 {2.5n+ramp/2} {vdd} {3.5n-ramp/2} {vdd} {3.5n+ramp/2} 0 {4.5n-ramp/2} 0 {4.5n+ramp/2} {vdd})
VCLKKIT clk_kit 0 PWL(0 0 {0.5n-ramp/2} 0 {0.5n+ramp/2} {vdd} {1.5n-ramp/2} {vdd} {1.5n+ramp/2} 0
+ {2.5n-ramp/2} 0 {2.5n+ramp/2} {vdd} {3.5n-ramp/2} {vdd} {3.5n+ramp/2} 0 {4.5n-ramp/2} 0 {4.5n+ramp/2} {vdd})
VDATA data 0 PWL(0 0 {1n-ramp/2} 0 {1n+ramp/2} {vdd} {3n-ramp/2} {vdd} {3n+ramp/2} 0)

* FLIP-FLOPS
* Ours stores D0 with S = 0 and D1 = 0. RESET_B of the kit flip-flop is held high.
XOURS q_ours data 0 0 clk_ours vpwr 0 ebp_ser2_1
CQOURS q_ours 0 {load}
XKIT q_kit clk_kit data high vpwr 0 sg13g2_dfrbpq_1
CQKIT q_kit 0 {load}

* MULTIPLEXER
* Each data pin with the other at 0 and at 1, and S with A0 and A1 at different levels.
XMUXA0L x_a0_low data 0 0 vpwr 0 sg13g2_mux2_1
CMUXA0L x_a0_low 0 {load}
XMUXA0H x_a0_high data high 0 vpwr 0 sg13g2_mux2_1
CMUXA0H x_a0_high 0 {load}
XMUXA1L x_a1_low 0 data high vpwr 0 sg13g2_mux2_1
CMUXA1L x_a1_low 0 {load}
XMUXA1H x_a1_high high data high vpwr 0 sg13g2_mux2_1
CMUXA1H x_a1_high 0 {load}
XMUXS01 x_s_01 0 high data vpwr 0 sg13g2_mux2_1
CMUXS01 x_s_01 0 {load}
XMUXS10 x_s_10 high 0 data vpwr 0 sg13g2_mux2_1
CMUXS10 x_s_10 0 {load}

.control
set num_threads=1
tran 1p 5.2n 0 5p
let half = vdd/2
let rise_from = 2.5e-9 - ramp/2
let rise_to = 2.5e-9 + 0.5e-9
let fall_from = 3.5e-9 - ramp/2
let fall_to = 3.5e-9 + 0.5e-9
* CLK TO Q
meas tran t_clk_q_rise trig v(clk_ours) val=$&half td=2n rise=1 targ v(q_ours) val=$&half td=2n rise=1
meas tran t_clk_q_fall trig v(clk_ours) val=$&half td=4n rise=1 targ v(q_ours) val=$&half td=4n fall=1
meas tran t_kit_clk_q_rise trig v(clk_kit) val=$&half td=2n rise=1 targ v(q_kit) val=$&half td=2n rise=1
meas tran t_kit_clk_q_fall trig v(clk_kit) val=$&half td=4n rise=1 targ v(q_kit) val=$&half td=4n fall=1
* Q HELD THROUGH CLK'S FALL
* The master opens as the slave shuts, so Q is read late in each low phase, where a race would show.
meas tran v_ahead_of_rise find v(q_ours) at=2.4n
meas tran v_ahead_of_fall find v(q_ours) at=4.4n
* CLK CHARGE
* Each window runs from the ramp's start until the clock buffers inside have settled.
meas tran charge_rise integ i(vclkours) from=$&rise_from to=$&rise_to
meas tran charge_fall integ i(vclkours) from=$&fall_from to=$&fall_to
meas tran kit_charge_rise integ i(vclkkit) from=$&rise_from to=$&rise_to
meas tran kit_charge_fall integ i(vclkkit) from=$&fall_from to=$&fall_to
* MULTIPLEXER DELAYS
meas tran t_mux_a0_rise_a1_0 trig v(data) val=$&half rise=1 targ v(x_a0_low) val=$&half rise=1
meas tran t_mux_a0_fall_a1_0 trig v(data) val=$&half fall=1 targ v(x_a0_low) val=$&half fall=1
meas tran t_mux_a0_rise_a1_1 trig v(data) val=$&half rise=1 targ v(x_a0_high) val=$&half rise=1
meas tran t_mux_a0_fall_a1_1 trig v(data) val=$&half fall=1 targ v(x_a0_high) val=$&half fall=1
meas tran t_mux_a1_rise_a0_0 trig v(data) val=$&half rise=1 targ v(x_a1_low) val=$&half rise=1
meas tran t_mux_a1_fall_a0_0 trig v(data) val=$&half fall=1 targ v(x_a1_low) val=$&half fall=1
meas tran t_mux_a1_rise_a0_1 trig v(data) val=$&half rise=1 targ v(x_a1_high) val=$&half rise=1
meas tran t_mux_a1_fall_a0_1 trig v(data) val=$&half fall=1 targ v(x_a1_high) val=$&half fall=1
meas tran t_mux_s_rise_01 trig v(data) val=$&half rise=1 targ v(x_s_01) val=$&half rise=1
meas tran t_mux_s_fall_01 trig v(data) val=$&half fall=1 targ v(x_s_01) val=$&half fall=1
meas tran t_mux_s_rise_10 trig v(data) val=$&half rise=1 targ v(x_s_10) val=$&half fall=1
meas tran t_mux_s_fall_10 trig v(data) val=$&half fall=1 targ v(x_s_10) val=$&half rise=1
* FIGURES IN NS AND PF
let clk_q_rise = t_clk_q_rise*1e9
let clk_q_fall = t_clk_q_fall*1e9
let kit_clk_q_rise = t_kit_clk_q_rise*1e9
let kit_clk_q_fall = t_kit_clk_q_fall*1e9
let q_ahead_of_rise = v_ahead_of_rise/vdd
let q_ahead_of_fall = v_ahead_of_fall/vdd
* A source delivering charge carries negative current, so the rising edge's charge is negated.
let clk_cap_rise = -charge_rise/vdd*1e12
let clk_cap_fall = charge_fall/vdd*1e12
let kit_clk_cap_rise = -kit_charge_rise/vdd*1e12
let kit_clk_cap_fall = kit_charge_fall/vdd*1e12
let mux_a0_rise_a1_0 = t_mux_a0_rise_a1_0*1e9
let mux_a0_fall_a1_0 = t_mux_a0_fall_a1_0*1e9
let mux_a0_rise_a1_1 = t_mux_a0_rise_a1_1*1e9
let mux_a0_fall_a1_1 = t_mux_a0_fall_a1_1*1e9
let mux_a1_rise_a0_0 = t_mux_a1_rise_a0_0*1e9
let mux_a1_fall_a0_0 = t_mux_a1_fall_a0_0*1e9
let mux_a1_rise_a0_1 = t_mux_a1_rise_a0_1*1e9
let mux_a1_fall_a0_1 = t_mux_a1_fall_a0_1*1e9
let mux_s_rise_01 = t_mux_s_rise_01*1e9
let mux_s_fall_01 = t_mux_s_fall_01*1e9
let mux_s_rise_10 = t_mux_s_rise_10*1e9
let mux_s_fall_10 = t_mux_s_fall_10*1e9
print clk_q_rise clk_q_fall kit_clk_q_rise kit_clk_q_fall q_ahead_of_rise q_ahead_of_fall
print clk_cap_rise clk_cap_fall kit_clk_cap_rise kit_clk_cap_fall
print mux_a0_rise_a1_0 mux_a0_fall_a1_0 mux_a0_rise_a1_1 mux_a0_fall_a1_1
print mux_a1_rise_a0_0 mux_a1_fall_a0_0 mux_a1_rise_a0_1 mux_a1_fall_a0_1
print mux_s_rise_01 mux_s_fall_01 mux_s_rise_10 mux_s_fall_10
.endc
