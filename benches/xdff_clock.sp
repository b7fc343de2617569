* ebp_xdfrbpq_1 beside sg13g2_dfrbpq_1: CLK to Q, CLK charge, CLK energy and clear, and sg13g2_xor2_1's delays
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
* Each flip-flop that is timed has a CLK source of its own, so that its charge can be read apart.
VDD vpwr 0 {vdd}
VHIGH high 0 {vdd}
VCLKOURS clk_ours 0 PWL(0 0 {0.5n-ramp/2} 0 {0.5n+ramp/2} {vdd} {1.5n-ramp/2} {vdd} {1.5n+ramp/2} 0
+ {2.5n-ramp/2} 0 {2.5n+ramp/2} {vdd} {3.5n-ramp/2} {vdd} {3.5n+ramp/2} 0 {4.5n-ramp/2} 0 {4.5n+ramp/2} {vdd})
VCLKKIT clk_kit 0 PWL(0 0 {0.5n-ramp/2} 0 {0.5n+ramp/2} {vdd} {1.5n-ramp/2} {vdd} {1.5n+ramp/2} 0
+ {2.5n-ramp/2} 0 {2.5n+ramp/2} {vdd} {3.5n-ramp/2} {vdd} {3.5n+ramp/2} 0 {4.5n-ramp/2} 0 {4.5n+ramp/2} {vdd})
VCLK clk 0 PWL(0 0 {0.5n-ramp/2} 0 {0.5n+ramp/2} {vdd} {1.5n-ramp/2} {vdd} {1.5n+ramp/2} 0
+ {2.5n-ramp/2} 0 {2.5n+ramp/2} {vdd} {3.5n-ramp/2} {vdd} {3.5n+ramp/2} 0 {4.5n-ramp/2} 0 {4.5n+ramp/2} {vdd})
VDATA data 0 PWL(0 0 {1n-ramp/2} 0 {1n+ramp/2} {vdd} {3n-ramp/2} {vdd} {3n+ramp/2} 0)
* RESET_B falls at 1.1 ns, while CLK is high, and at 2 ns, while CLK is low, after the rise at 0.5 ns
* stored 1, and stays low.
VRSTHIGH rst_high 0 PWL(0 {vdd} {1.1n-ramp/2} {vdd} {1.1n+ramp/2} 0)
VRSTLOW rst_low 0 PWL(0 {vdd} {2n-ramp/2} {vdd} {2n+ramp/2} 0)

* FLIP-FLOPS, CLK TO Q AND CLK CHARGE
* Ours stores A with B = 0. RESET_B of both is held high.
XOURS q_ours data 0 clk_ours high vpwr 0 ebp_xdfrbpq_1
CQOURS q_ours 0 {load}
XKIT q_kit clk_kit data high vpwr 0 sg13g2_dfrbpq_1
CQKIT q_kit 0 {load}

* FLIP-FLOPS, CLK ENERGY
* Each holds its data through the run, 0 or 1, on a supply of its own, so that the charge of a CLK cycle
* with Q still can be read apart.
VEOURS0 vdd_ours_0 0 {vdd}
XEOURS0 q_e_ours_0 0 0 clk high vdd_ours_0 0 ebp_xdfrbpq_1
CEOURS0 q_e_ours_0 0 {load}
VEOURS1 vdd_ours_1 0 {vdd}
XEOURS1 q_e_ours_1 high 0 clk high vdd_ours_1 0 ebp_xdfrbpq_1
CEOURS1 q_e_ours_1 0 {load}
VEKIT0 vdd_kit_0 0 {vdd}
XEKIT0 q_e_kit_0 clk 0 high vdd_kit_0 0 sg13g2_dfrbpq_1
CEKIT0 q_e_kit_0 0 {load}
VEKIT1 vdd_kit_1 0 {vdd}
XEKIT1 q_e_kit_1 clk high high vdd_kit_1 0 sg13g2_dfrbpq_1
CEKIT1 q_e_kit_1 0 {load}

* FLIP-FLOPS, CLEAR
* Each stores 1 at 0.5 ns and is then cleared by its RESET_B.
XROURSH q_r_ours_high high 0 clk rst_high vpwr 0 ebp_xdfrbpq_1
CROURSH q_r_ours_high 0 {load}
XROURSL q_r_ours_low high 0 clk rst_low vpwr 0 ebp_xdfrbpq_1
CROURSL q_r_ours_low 0 {load}
XRKITH q_r_kit_high clk high rst_high vpwr 0 sg13g2_dfrbpq_1
CRKITH q_r_kit_high 0 {load}
XRKITL q_r_kit_low clk high rst_low vpwr 0 sg13g2_dfrbpq_1
CRKITL q_r_kit_low 0 {load}

* XOR
* Each pin with the other at 0 and at 1.
XXORAB0 x_a_b_0 data 0 vpwr 0 sg13g2_xor2_1
CXORAB0 x_a_b_0 0 {load}
XXORAB1 x_a_b_1 data high vpwr 0 sg13g2_xor2_1
CXORAB1 x_a_b_1 0 {load}
XXORBA0 x_b_a_0 0 data vpwr 0 sg13g2_xor2_1
CXORBA0 x_b_a_0 0 {load}
XXORBA1 x_b_a_1 high data vpwr 0 sg13g2_xor2_1
CXORBA1 x_b_a_1 0 {load}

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
* Each window runs from the ramp's start until the clock inverters inside have settled.
meas tran charge_rise integ i(vclkours) from=$&rise_from to=$&rise_to
meas tran charge_fall integ i(vclkours) from=$&fall_from to=$&fall_to
meas tran kit_charge_rise integ i(vclkkit) from=$&rise_from to=$&rise_to
meas tran kit_charge_fall integ i(vclkkit) from=$&fall_from to=$&fall_to
* CLK ENERGY
* The charge from each cell's supply over one CLK cycle, 2 to 4 ns, which holds the rise at 2.5 ns and the
* fall at 3.5 ns. Q is read at both ends, so that a cell that moved Q is caught.
meas tran supply_ours_0 integ i(veours0) from=2n to=4n
meas tran supply_ours_1 integ i(veours1) from=2n to=4n
meas tran supply_kit_0 integ i(vekit0) from=2n to=4n
meas tran supply_kit_1 integ i(vekit1) from=2n to=4n
meas tran q_start_ours_0 find v(q_e_ours_0) at=2n
meas tran q_end_ours_0 find v(q_e_ours_0) at=4n
meas tran q_start_ours_1 find v(q_e_ours_1) at=2n
meas tran q_end_ours_1 find v(q_e_ours_1) at=4n
meas tran q_start_kit_0 find v(q_e_kit_0) at=2n
meas tran q_end_kit_0 find v(q_e_kit_0) at=4n
meas tran q_start_kit_1 find v(q_e_kit_1) at=2n
meas tran q_end_kit_1 find v(q_e_kit_1) at=4n
* CLEAR
meas tran t_clear_high trig v(rst_high) val=$&half fall=1 targ v(q_r_ours_high) val=$&half fall=1
meas tran t_clear_low trig v(rst_low) val=$&half fall=1 targ v(q_r_ours_low) val=$&half fall=1
meas tran t_kit_clear_high trig v(rst_high) val=$&half fall=1 targ v(q_r_kit_high) val=$&half fall=1
meas tran t_kit_clear_low trig v(rst_low) val=$&half fall=1 targ v(q_r_kit_low) val=$&half fall=1
* XOR DELAYS
meas tran t_xor_a_rise_b_0 trig v(data) val=$&half rise=1 targ v(x_a_b_0) val=$&half rise=1
meas tran t_xor_a_fall_b_0 trig v(data) val=$&half fall=1 targ v(x_a_b_0) val=$&half fall=1
meas tran t_xor_a_rise_b_1 trig v(data) val=$&half rise=1 targ v(x_a_b_1) val=$&half fall=1
meas tran t_xor_a_fall_b_1 trig v(data) val=$&half fall=1 targ v(x_a_b_1) val=$&half rise=1
meas tran t_xor_b_rise_a_0 trig v(data) val=$&half rise=1 targ v(x_b_a_0) val=$&half rise=1
meas tran t_xor_b_fall_a_0 trig v(data) val=$&half fall=1 targ v(x_b_a_0) val=$&half fall=1
meas tran t_xor_b_rise_a_1 trig v(data) val=$&half rise=1 targ v(x_b_a_1) val=$&half fall=1
meas tran t_xor_b_fall_a_1 trig v(data) val=$&half fall=1 targ v(x_b_a_1) val=$&half rise=1
* FIGURES IN NS, PF AND PJ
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
let clear_high = t_clear_high*1e9
let clear_low = t_clear_low*1e9
let kit_clear_high = t_kit_clear_high*1e9
let kit_clear_low = t_kit_clear_low*1e9
let xor_a_rise_b_0 = t_xor_a_rise_b_0*1e9
let xor_a_fall_b_0 = t_xor_a_fall_b_0*1e9
let xor_a_rise_b_1 = t_xor_a_rise_b_1*1e9
let xor_a_fall_b_1 = t_xor_a_fall_b_1*1e9
let xor_b_rise_a_0 = t_xor_b_rise_a_0*1e9
let xor_b_fall_a_0 = t_xor_b_fall_a_0*1e9
let xor_b_rise_a_1 = t_xor_b_rise_a_1*1e9
let xor_b_fall_a_1 = t_xor_b_fall_a_1*1e9
print clk_q_rise clk_q_fall kit_clk_q_rise kit_clk_q_fall q_ahead_of_rise q_ahead_of_fall
print clk_cap_rise clk_cap_fall kit_clk_cap_rise kit_clk_cap_fall
print clear_high clear_low kit_clear_high kit_clear_low
print xor_a_rise_b_0 xor_a_fall_b_0 xor_a_rise_b_1 xor_a_fall_b_1
print xor_b_rise_a_0 xor_b_fall_a_0 xor_b_rise_a_1 xor_b_fall_a_1
* The energy of a cycle is printed only when the Q reads of each level, off their rail, add up to less than
* 0.1 VDD.
let off_0 = abs(q_start_ours_0) + abs(q_end_ours_0) + abs(q_start_kit_0) + abs(q_end_kit_0)
let off_1 = abs(q_start_ours_1 - vdd) + abs(q_end_ours_1 - vdd) + abs(q_start_kit_1 - vdd) + abs(q_end_kit_1 - vdd)
let wide = 0.1*vdd
if off_0 < wide & off_1 < wide
  let clk_energy_0 = -supply_ours_0*vdd*1e12
  let clk_energy_1 = -supply_ours_1*vdd*1e12
  let kit_clk_energy_0 = -supply_kit_0*vdd*1e12
  let kit_clk_energy_1 = -supply_kit_1*vdd*1e12
  print clk_energy_0 clk_energy_1 kit_clk_energy_0 kit_clk_energy_1
else
  echo "xdff_clock: a cell moved Q in the CLK energy window"
end
.endc
