* ebp_xdfrbpq_1 and the kit pair, supply current in each input state with CLK low and high
.include sg13g2_stdcell.spice
.param slew=0.0966n
* The ramp is linear, so its 0 % to 100 % time is the 20 % to 80 % time over 0.6.
.param ramp={slew/0.6}
.csparam vdd={vdd}

* WALK
* The walk goes in blocks of 64 us. Block b sets (A, B) at 64b + 0.01 us, raises CLK at 64b + 32.01 us
* and lowers it at 64b + 64 us. Block 0 stores 0 from 11, and blocks 1 to 4 set 01, 00, 10 and 11.
* Each state is read 16 us and 32 us after the edge that set it, and the two reads must agree.
VA a 0 PWL(0 {vdd} {64.01u-ramp/2} {vdd} {64.01u+ramp/2} 0 {192.01u-ramp/2} 0 {192.01u+ramp/2} {vdd})
VB b 0 PWL(0 {vdd} {128.01u-ramp/2} {vdd} {128.01u+ramp/2} 0 {256.01u-ramp/2} 0 {256.01u+ramp/2} {vdd})
VCLK clk 0 PWL(0 0 {32.01u-ramp/2} 0 {32.01u+ramp/2} {vdd} {64u-ramp/2} {vdd} {64u+ramp/2} 0 {96.01u-ramp/2} 0
+ {96.01u+ramp/2} {vdd} {128u-ramp/2} {vdd} {128u+ramp/2} 0 {160.01u-ramp/2} 0 {160.01u+ramp/2} {vdd}
+ {192u-ramp/2} {vdd} {192u+ramp/2} 0 {224.01u-ramp/2} 0 {224.01u+ramp/2} {vdd} {256u-ramp/2} {vdd}
+ {256u+ramp/2} 0 {288.01u-ramp/2} 0 {288.01u+ramp/2} {vdd} {320u-ramp/2} {vdd} {320u+ramp/2} 0)

* CELLS
* Each cell has a supply of its own, so that its current can be read apart. RESET_B is tied to it.
VOURS vdd_ours 0 {vdd}
XOURS q_ours a b clk vdd_ours vdd_ours 0 ebp_xdfrbpq_1
VPAIR vdd_pair 0 {vdd}
XPAIR q_pair a b clk vdd_pair vdd_pair 0 xdff_kit_pair

.control
set num_threads=1
* Gear integration, since the trapezoidal rule rings at the long steps of the quiet stretches and
* its current then swings by far more than the leakage.
option method=gear
tran 1n 320u 0 50n
* CURRENT AND Q
* Reading n is in block n/2 + 1, with CLK low for even n and high for odd n. A source delivering
* current carries a negative one.
meas tran early_ours_0 find i(vours) at=80.01u
meas tran i_ours_0 find i(vours) at=96u
meas tran q_ours_0 find v(q_ours) at=96u
meas tran early_pair_0 find i(vpair) at=80.01u
meas tran i_pair_0 find i(vpair) at=96u
meas tran q_pair_0 find v(q_pair) at=96u
meas tran early_ours_1 find i(vours) at=112.01u
meas tran i_ours_1 find i(vours) at=127.99u
meas tran q_ours_1 find v(q_ours) at=127.99u
meas tran early_pair_1 find i(vpair) at=112.01u
meas tran i_pair_1 find i(vpair) at=127.99u
meas tran q_pair_1 find v(q_pair) at=127.99u
meas tran early_ours_2 find i(vours) at=144.01u
meas tran i_ours_2 find i(vours) at=160u
meas tran q_ours_2 find v(q_ours) at=160u
meas tran early_pair_2 find i(vpair) at=144.01u
meas tran i_pair_2 find i(vpair) at=160u
meas tran q_pair_2 find v(q_pair) at=160u
meas tran early_ours_3 find i(vours) at=176.01u
meas tran i_ours_3 find i(vours) at=191.99u
meas tran q_ours_3 find v(q_ours) at=191.99u
meas tran early_pair_3 find i(vpair) at=176.01u
meas tran i_pair_3 find i(vpair) at=191.99u
meas tran q_pair_3 find v(q_pair) at=191.99u
meas tran early_ours_4 find i(vours) at=208.01u
meas tran i_ours_4 find i(vours) at=224u
meas tran q_ours_4 find v(q_ours) at=224u
meas tran early_pair_4 find i(vpair) at=208.01u
meas tran i_pair_4 find i(vpair) at=224u
meas tran q_pair_4 find v(q_pair) at=224u
meas tran early_ours_5 find i(vours) at=240.01u
meas tran i_ours_5 find i(vours) at=255.99u
meas tran q_ours_5 find v(q_ours) at=255.99u
meas tran early_pair_5 find i(vpair) at=240.01u
meas tran i_pair_5 find i(vpair) at=255.99u
meas tran q_pair_5 find v(q_pair) at=255.99u
meas tran early_ours_6 find i(vours) at=272.01u
meas tran i_ours_6 find i(vours) at=288u
meas tran q_ours_6 find v(q_ours) at=288u
meas tran early_pair_6 find i(vpair) at=272.01u
meas tran i_pair_6 find i(vpair) at=288u
meas tran q_pair_6 find v(q_pair) at=288u
meas tran early_ours_7 find i(vours) at=304.01u
meas tran i_ours_7 find i(vours) at=319.99u
meas tran q_ours_7 find v(q_ours) at=319.99u
meas tran early_pair_7 find i(vpair) at=304.01u
meas tran i_pair_7 find i(vpair) at=319.99u
meas tran q_pair_7 find v(q_pair) at=319.99u
.endc
