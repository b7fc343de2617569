* ebp_ser2_1 with D0 = 1 and D1 = 0, S rising halfway through the high phase of a CLK with 0.0186 ns slews
* CLK ramps take 0.031 ns. Its 50 % points are 2.0155 ns (rise), 6.0465 ns (fall) and 10.0155 ns (next rise),
* so S ramps about 4.031 ns. Q stores 1 at the first rise and 0 at the next.
VDD vdd 0 {vdd}
VHIGH high 0 {vdd}
VCLK clk 0 PWL(0 0 2n 0 2.031n {vdd} 6.031n {vdd} 6.062n 0 10n 0 10.031n {vdd})
VS s 0 PWL(0 0 4.0155n 0 4.0465n {vdd})
X1 q high 0 s clk vdd 0 ebp_ser2_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 12n 0 5p
wrdata s_rise_10_fast.txt v(clk) v(s) v(q) v(x1.sa)
.endc
