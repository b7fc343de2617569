* ebp_ser2_1, the kit pair and sg13g2_sdfrbpq_1, energy from VDD per CLK cycle with the data held
.include sg13g2_stdcell.spice
.param slew=0.0966n
* The ramp is linear, so its 0 % to 100 % time is the 20 % to 80 % time over 0.6.
.param ramp={slew/0.6}
.param load=23.4f
.csparam vdd={vdd}

* INPUTS
* Every ramp is centred on its 50 % time. CLK rises at 0.5, 2.5, 4.5, 6.5 and 8.5 ns and falls 1 ns after
* each rise. D0 and D1 rise together at 5 ns, while CLK is high, with S = 0. Every cell holds 0 through
* the first window (2 to 4 ns) and 1 through the second (8 to 10 ns), each window holds one rise and one
* fall of CLK, and no other input moves in either.
VCLK clk 0 PWL(0 0 {0.5n-ramp/2} 0 {0.5n+ramp/2} {vdd} {1.5n-ramp/2} {vdd} {1.5n+ramp/2} 0
+ {2.5n-ramp/2} 0 {2.5n+ramp/2} {vdd} {3.5n-ramp/2} {vdd} {3.5n+ramp/2} 0 {4.5n-ramp/2} 0 {4.5n+ramp/2} {vdd}
+ {5.5n-ramp/2} {vdd} {5.5n+ramp/2} 0 {6.5n-ramp/2} 0 {6.5n+ramp/2} {vdd} {7.5n-ramp/2} {vdd} {7.5n+ramp/2} 0
+ {8.5n-ramp/2} 0 {8.5n+ramp/2} {vdd} {9.5n-ramp/2} {vdd} {9.5n+ramp/2} 0)
VDATA data 0 PWL(0 0 {5n-ramp/2} 0 {5n+ramp/2} {vdd})

* CELLS
* Each cell has a supply of its own, so that its charge can be read apart.
VOURS vdd_ours 0 {vdd}
XOURS q_ours data data 0 clk vdd_ours 0 ebp_ser2_1
COURS q_ours 0 {load}
VPAIR vdd_pair 0 {vdd}
XPAIR q_pair data data 0 clk vdd_pair 0 ser_kit_pair
CPAIR q_pair 0 {load}
VSCAN vdd_scan 0 {vdd}
XSCAN q_scan data data 0 clk vdd_scan 0 ser_kit_scan
CSCAN q_scan 0 {load}

.control
set num_threads=1
tran 1p 10.5n 0 5p
* CHARGE AND Q
* Q is read at both ends of each window, so that a cell that moved Q inside it is caught.
meas tran charge_ours_0 integ i(vours) from=2n to=4n
meas tran q_start_ours_0 find v(q_ours) at=2n
meas tran q_end_ours_0 find v(q_ours) at=4n
meas tran charge_pair_0 integ i(vpair) from=2n to=4n
meas tran q_start_pair_0 find v(q_pair) at=2n
meas tran q_end_pair_0 find v(q_pair) at=4n
meas tran charge_scan_0 integ i(vscan) from=2n to=4n
meas tran q_start_scan_0 find v(q_scan) at=2n
meas tran q_end_scan_0 find v(q_scan) at=4n
meas tran charge_ours_1 integ i(vours) from=8n to=10n
meas tran q_start_ours_1 find v(q_ours) at=8n
meas tran q_end_ours_1 find v(q_ours) at=10n
meas tran charge_pair_1 integ i(vpair) from=8n to=10n
meas tran q_start_pair_1 find v(q_pair) at=8n
meas tran q_end_pair_1 find v(q_pair) at=10n
meas tran charge_scan_1 integ i(vscan) from=8n to=10n
meas tran q_start_scan_1 find v(q_scan) at=8n
meas tran q_end_scan_1 find v(q_scan) at=10n
* FIGURES IN PJ
* A source delivering charge carries negative current, so the charge is negated.
let clk_energy_ours_0 = -charge_ours_0*vdd*1e12
let clk_energy_pair_0 = -charge_pair_0*vdd*1e12
let clk_energy_scan_0 = -charge_scan_0*vdd*1e12
let clk_energy_ours_1 = -charge_ours_1*vdd*1e12
let clk_energy_pair_1 = -charge_pair_1*vdd*1e12
let clk_energy_scan_1 = -charge_scan_1*vdd*1e12
print clk_energy_ours_0 clk_energy_pair_0 clk_energy_scan_0
print clk_energy_ours_1 clk_energy_pair_1 clk_energy_scan_1
.endc
