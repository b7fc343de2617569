* ebp_ser2_1 CLK to Q at a CLK slew of 0.0966 ns into 0.0234 pF
.option method=gear
.param ramp={0.0966n/0.6}

* SOURCES
* The rise at 1 ns stores 1 through D1 with S high, the one at 4 ns stores 0 with every data pin low.
VDD vdd 0 1.2
VCLK clk 0 PWL(0 0 0.2n 0 0.25n 1.2 0.6n 1.2 0.65n 0 {1n-ramp/2} 0 {1n+ramp/2} 1.2 {2.5n-ramp/2} 1.2 {2.5n+ramp/2} 0
+ {4n-ramp/2} 0 {4n+ramp/2} 1.2)
VD0 d0 0 0
VD1 d1 0 PWL(0 0 0.7n 0 0.75n 1.2 2.8n 1.2 2.85n 0)
VS s 0 PWL(0 0 0.7n 0 0.75n 1.2 2.8n 1.2 2.85n 0)
XDUT q d0 d1 s clk vdd 0 ebp_ser2_1
CLOAD q 0 23.4f

.tran 1p 5.5n 0 5p
.meas tran q_rise trig v(clk) val=0.6 rise=1 td=0.9n targ v(q) val=0.6 rise=1 td=0.9n
.meas tran q_fall trig v(clk) val=0.6 rise=1 td=3.9n targ v(q) val=0.6 fall=1 td=3.9n
.end
