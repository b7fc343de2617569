* ebp_xdfrbpq_1 RESET_B to Q at a RESET_B slew of 0.0966 ns into 0.0234 pF, with CLK high and with CLK low
.option method=gear
.param ramp={0.0966n/0.6}

* SOURCES
* RESET_B holds both copies until 0.2 ns, and both store 1 at 0.5 ns. CLK of the first stays high,
* and the second's falls at 1.5 ns. RESET_B of both falls at 3 ns.
VDD vdd 0 1.2
VA a 0 1.2
VB b 0 0
VCLKH clkh 0 PWL(0 0 0.5n 0 0.55n 1.2)
VCLKL clkl 0 PWL(0 0 0.5n 0 0.55n 1.2 1.5n 1.2 1.55n 0)
VRB rb 0 PWL(0 0 0.2n 0 0.25n 1.2 {3n-ramp/2} 1.2 {3n+ramp/2} 0)

* CELLS AND LOADS
XHIGH qh a b clkh rb vdd 0 ebp_xdfrbpq_1
XLOW ql a b clkl rb vdd 0 ebp_xdfrbpq_1
CH qh 0 23.4f
CL ql 0 23.4f

.tran 1p 5n 0 5p
.meas tran qh_before find v(qh) at=2.9n
.meas tran ql_before find v(ql) at=2.9n
.meas tran high_fall trig v(rb) val=0.6 fall=1 targ v(qh) val=0.6 fall=1
.meas tran low_fall trig v(rb) val=0.6 fall=1 targ v(ql) val=0.6 fall=1
.meas tran high_slew trig v(qh) val=0.96 fall=1 targ v(qh) val=0.24 fall=1
.meas tran low_slew trig v(ql) val=0.96 fall=1 targ v(ql) val=0.24 fall=1
.end
