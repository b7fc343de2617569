* ebp_xdfrbpq_1 recovery of RESET_B before a CLK rise that stores 1
.include sg13g2_stdcell.spice
.param slew=0.0966n
* The ramp is linear, so its 0 % to 100 % time is the 20 % to 80 % time over 0.6.
.param ramp={slew/0.6}
.param load=23.4f
* CLK rises at 0.5 and 2.5 ns and falls at 1.5 ns. The rise at 0.5 ns stores 1, RESET_B falls at 1 ns
* (clear), while CLK is high, and rises recovery_reset_b before the rise at 2.5 ns (edge), which stores 1
* again if the release is in time.
.param edge=2.5n
.param clear=1n
.param late=3.4n
.csparam vdd={vdd}
.csparam edge={edge}
.csparam late={late}

* SEARCH POINT
* The comparison tool sets these. Q is read at edge plus the CLK to Q limit of its rising edge, and
* again at late.
.param limit_rise=0.3n
.param limit_fall=0.3n
.csparam limit_rise={limit_rise}
.csparam limit_fall={limit_fall}
.param recovery_reset_b=0.4n

* SUPPLY, CLOCK AND RESET_B
VDD vpwr 0 {vdd}
VHIGH high 0 {vdd}
VCLK clk 0 PWL(0 0 {0.5n-ramp/2} 0 {0.5n+ramp/2} {vdd} {1.5n-ramp/2} {vdd} {1.5n+ramp/2} 0
+ {edge-ramp/2} 0 {edge+ramp/2} {vdd})
VRESET reset_b 0 PWL(0 {vdd} {clear-ramp/2} {vdd} {clear+ramp/2} 0
+ {edge-recovery_reset_b-ramp/2} 0 {edge-recovery_reset_b+ramp/2} {vdd})

* FLIP-FLOP
* A = 1 and B = 0, so every CLK rise stores 1.
XRECOVERY q_recovery_reset_b high 0 clk reset_b vpwr 0 ebp_xdfrbpq_1
CRECOVERY q_recovery_reset_b 0 {load}

.control
set num_threads=1
tran 1p 3.45n 0 10p
let sample_rise = edge + limit_rise
* A measure named as a node would hide the node from the measures after it, hence the prefixes.
meas tran at_limit_recovery_reset_b find v(q_recovery_reset_b) at=$&sample_rise
meas tran at_late_recovery_reset_b find v(q_recovery_reset_b) at=$&late
.endc
