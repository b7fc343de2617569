* ebp_ser2_1 and sg13g2_dfrbpq_1 energy per CLK cycle with the data held, from pulse sources over three cycles
.include sg13g2_stdcell.spice
.param ramp={0.0966n/0.6}
.param period=2n
.csparam vdd={vdd}

* SOURCES
* CLK starts rising at 0.5 ns and every period after. The window from 2 to 8 ns holds three whole cycles.
VHIGH high 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 0.5n {ramp} {ramp} {period/2-ramp} {period})

* CELLS
* Each cell has a supply of its own. Those ending in 0 hold 0 and those ending in 1 hold 1 from the first
* CLK edge on. Ours stores D1 with S = 1, where the bench stores D0.
VOURS0 vdd_ours0 0 {vdd}
XOURS0 q_ours0 high 0 high clk vdd_ours0 0 ebp_ser2_1
COURS0 q_ours0 0 23.4f
VOURS1 vdd_ours1 0 {vdd}
XOURS1 q_ours1 0 high high clk vdd_ours1 0 ebp_ser2_1
COURS1 q_ours1 0 23.4f
VKIT0 vdd_kit0 0 {vdd}
XKIT0 q_kit0 clk 0 high vdd_kit0 0 sg13g2_dfrbpq_1
CKIT0 q_kit0 0 23.4f
VKIT1 vdd_kit1 0 {vdd}
XKIT1 q_kit1 clk high high vdd_kit1 0 sg13g2_dfrbpq_1
CKIT1 q_kit1 0 23.4f

.control
set num_threads=1
tran 1p 8.5n 0 5p
meas tran charge_ours0 integ i(vours0) from=2n to=8n
meas tran charge_ours1 integ i(vours1) from=2n to=8n
meas tran charge_kit0 integ i(vkit0) from=2n to=8n
meas tran charge_kit1 integ i(vkit1) from=2n to=8n
let separate_ours_0 = -charge_ours0/3*vdd*1e12
let separate_ours_1 = -charge_ours1/3*vdd*1e12
let separate_kit_0 = -charge_kit0/3*vdd*1e12
let separate_kit_1 = -charge_kit1/3*vdd*1e12
print separate_ours_0 separate_ours_1 separate_kit_0 separate_kit_1
.endc
