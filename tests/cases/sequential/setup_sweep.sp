* ebp_ser2_1 setup of D0 rising against three data times, both slews 0.0186 ns
.option method=gear
.param setup=SETUP_NS*1n
* The ramp is linear, so its 0 % to 100 % time is the 20 % to 80 % time over 0.6.
.param ramp={0.0186n/0.6}
.param edge=2n

* SUPPLY AND CLOCK
* The rise at 0.2 ns stores 0, the one at edge stores 1.
VDD vdd 0 1.2
VCLK clk 0 PWL(0 0 {0.2n-ramp/2} 0 {0.2n+ramp/2} 1.2 {0.6n-ramp/2} 1.2 {0.6n+ramp/2} 0 {edge-ramp/2} 0 {edge+ramp/2} 1.2)

* SETTLED, 1.2 AND 0.8 TIMES THE SETUP
VSETTLED d_settled 0 PWL(0 0 {0.8n-ramp/2} 0 {0.8n+ramp/2} 1.2)
VEARLY d_early 0 PWL(0 0 {edge-1.2*setup-ramp/2} 0 {edge-1.2*setup+ramp/2} 1.2)
VLATE d_late 0 PWL(0 0 {edge-0.8*setup-ramp/2} 0 {edge-0.8*setup+ramp/2} 1.2)
XSETTLED q_settled d_settled 0 0 clk vdd 0 ebp_ser2_1
XEARLY q_early d_early 0 0 clk vdd 0 ebp_ser2_1
XLATE q_late d_late 0 0 clk vdd 0 ebp_ser2_1
CSETTLED q_settled 0 23.4f
CEARLY q_early 0 23.4f
CLATE q_late 0 23.4f

.control
set num_threads=1
tran 1p 3.4n 0 5p
meas tran settled trig v(clk) val=0.6 rise=2 targ v(q_settled) val=0.6 rise=1
let limit = 2e-9 + 1.1*settled
meas tran early_at find v(q_early) at=$&limit
meas tran late_at find v(q_late) at=$&limit
meas tran early_end find v(q_early) at=3.35n
meas tran late_end find v(q_late) at=3.35n
let early_ok = (early_at gt 0.6) & (early_end gt 1.08)
let late_ok = (late_at gt 0.6) & (late_end gt 1.08)
print early_ok late_ok
.endc
.end
