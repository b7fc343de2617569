* ebp_xor2_1 delay from A with B low into 64.8 fF
* The runner supplies the corner's models, vdd and the extracted netlist.

* SOURCES
.param ramp={0.3294n/0.6}
VDD vdd 0 {vdd}
VA a 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)
VB b 0 0

* CELL AND LOAD
XDUT x a b vdd 0 ebp_xor2_1
CLOAD x 0 64.8f

.tran 1p 7n 0 1p

* MEASURES
.meas tran slew_a trig v(a) val={0.2*vdd} rise=1 targ v(a) val={0.8*vdd} rise=1
.meas tran delay_rise trig v(a) val={vdd/2} rise=1 targ v(x) val={vdd/2} rise=1
.meas tran delay_fall trig v(a) val={vdd/2} fall=1 targ v(x) val={vdd/2} fall=1

.end
