* ebp_ser2_1, the kit pair and sg13g2_sdfrbpq_1, supply current in each input state with CLK low and high
.include sg13g2_stdcell.spice
.param slew=0.0966n
* The ramp is linear, so its 0 % to 100 % time is the 20 % to 80 % time over 0.6.
.param ramp={slew/0.6}
.csparam vdd={vdd}

* WALK
* The walk goes in blocks of 64 us. Block b sets (D0, D1, S) at 64b + 0.01 us, raises CLK at 64b + 32.01 us
* and lowers it at 64b + 64 us. Block 0 stores 0 from 001, and blocks 1 to 8 set 000, 100, 110, 010, 011,
* 111, 101 and 001. The middle node of a stack whose devices are both off charges through them for
* microseconds, so each state is read 16 us and 32 us after the edge that set it, and the two reads must
* agree.
VD0 d0 0 PWL(0 0 {128.01u-ramp/2} 0 {128.01u+ramp/2} {vdd} {256.01u-ramp/2} {vdd} {256.01u+ramp/2} 0
+ {384.01u-ramp/2} 0 {384.01u+ramp/2} {vdd} {512.01u-ramp/2} {vdd} {512.01u+ramp/2} 0)
VD1 d1 0 PWL(0 0 {192.01u-ramp/2} 0 {192.01u+ramp/2} {vdd} {448.01u-ramp/2} {vdd} {448.01u+ramp/2} 0)
VS s 0 PWL(0 {vdd} {64.01u-ramp/2} {vdd} {64.01u+ramp/2} 0 {320.01u-ramp/2} 0 {320.01u+ramp/2} {vdd})
VCLK clk 0 PWL(0 0 {32.01u-ramp/2} 0 {32.01u+ramp/2} {vdd} {64u-ramp/2} {vdd} {64u+ramp/2} 0 {96.01u-ramp/2} 0
+ {96.01u+ramp/2} {vdd} {128u-ramp/2} {vdd} {128u+ramp/2} 0 {160.01u-ramp/2} 0 {160.01u+ramp/2} {vdd}
+ {192u-ramp/2} {vdd} {192u+ramp/2} 0 {224.01u-ramp/2} 0 {224.01u+ramp/2} {vdd} {256u-ramp/2} {vdd}
+ {256u+ramp/2} 0 {288.01u-ramp/2} 0 {288.01u+ramp/2} {vdd} {320u-ramp/2} {vdd} {320u+ramp/2} 0
+ {352.01u-ramp/2} 0 {352.01u+ramp/2} {vdd} {384u-ramp/2} {vdd} {384u+ramp/2} 0 {416.01u-ramp/2} 0
+ {416.01u+ramp/2} {vdd} {448u-ramp/2} {vdd} {448u+ramp/2} 0 {480.01u-ramp/2} 0 {480.01u+ramp/2} {vdd}
+ {512u-ramp/2} {vdd} {512u+ramp/2} 0 {544.01u-ramp/2} 0 {544.01u+ramp/2} {vdd} {576u-ramp/2} {vdd}
+ {576u+ramp/2} 0)

* CELLS
* Each cell has a supply of its own, so that its current can be read apart.
VOURS vdd_ours 0 {vdd}
XOURS q_ours d0 d1 s clk vdd_ours 0 ebp_ser2_1
VPAIR vdd_pair 0 {vdd}
XPAIR q_pair d0 d1 s clk vdd_pair 0 ser_kit_pair
VSCAN vdd_scan 0 {vdd}
XSCAN q_scan d0 d1 s clk vdd_scan 0 ser_kit_scan

.control
set num_threads=1
* Gear integration, since the trapezoidal rule rings at the long steps of the quiet stretches and
* its current then swings by far more than the leakage.
option method=gear
tran 1n 576u 0 50n
* CURRENT AND Q
* Reading n is in block n/2 + 1, with CLK low for even n and high for odd n. A source delivering
* current carries a negative one.
meas tran early_ours_0 find i(vours) at=80.01u
meas tran i_ours_0 find i(vours) at=96u
meas tran q_ours_0 find v(q_ours) at=96u
meas tran early_pair_0 find i(vpair) at=80.01u
meas tran i_pair_0 find i(vpair) at=96u
meas tran q_pair_0 find v(q_pair) at=96u
meas tran early_scan_0 find i(vscan) at=80.01u
meas tran i_scan_0 find i(vscan) at=96u
meas tran q_scan_0 find v(q_scan) at=96u
meas tran early_ours_1 find i(vours) at=112.01u
meas tran i_ours_1 find i(vours) at=127.99u
meas tran q_ours_1 find v(q_ours) at=127.99u
meas tran early_pair_1 find i(vpair) at=112.01u
meas tran i_pair_1 find i(vpair) at=127.99u
meas tran q_pair_1 find v(q_pair) at=127.99u
meas tran early_scan_1 find i(vscan) at=112.01u
meas tran i_scan_1 find i(vscan) at=127.99u
meas tran q_scan_1 find v(q_scan) at=127.99u
meas tran early_ours_2 find i(vours) at=144.01u
meas tran i_ours_2 find i(vours) at=160u
meas tran q_ours_2 find v(q_ours) at=160u
meas tran early_pair_2 find i(vpair) at=144.01u
meas tran i_pair_2 find i(vpair) at=160u
meas tran q_pair_2 find v(q_pair) at=160u
meas tran early_scan_2 find i(vscan) at=144.01u
meas tran i_scan_2 find i(vscan) at=160u
meas tran q_scan_2 find v(q_scan) at=160u
meas tran early_ours_3 find i(vours) at=176.01u
meas tran i_ours_3 find i(vours) at=191.99u
meas tran q_ours_3 find v(q_ours) at=191.99u
meas tran early_pair_3 find i(vpair) at=176.01u
meas tran i_pair_3 find i(vpair) at=191.99u
meas tran q_pair_3 find v(q_pair) at=191.99u
meas tran early_scan_3 find i(vscan) at=176.01u
meas tran i_scan_3 find i(vscan) at=191.99u
meas tran q_scan_3 find v(q_scan) at=191.99u
meas tran early_ours_4 find i(vours) at=208.01u
meas tran i_ours_4 find i(vours) at=224u
meas tran q_ours_4 find v(q_ours) at=224u
meas tran early_pair_4 find i(vpair) at=208.01u
meas tran i_pair_4 find i(vpair) at=224u
meas tran q_pair_4 find v(q_pair) at=224u
meas tran early_scan_4 find i(vscan) at=208.01u
meas tran i_scan_4 find i(vscan) at=224u
meas tran q_scan_4 find v(q_scan) at=224u
meas tran early_ours_5 find i(vours) at=240.01u
meas tran i_ours_5 find i(vours) at=255.99u
meas tran q_ours_5 find v(q_ours) at=255.99u
meas tran early_pair_5 find i(vpair) at=240.01u
meas tran i_pair_5 find i(vpair) at=255.99u
meas tran q_pair_5 find v(q_pair) at=255.99u
meas tran early_scan_5 find i(vscan) at=240.01u
meas tran i_scan_5 find i(vscan) at=255.99u
meas tran q_scan_5 find v(q_scan) at=255.99u
meas tran early_ours_6 find i(vours) at=272.01u
meas tran i_ours_6 find i(vours) at=288u
meas tran q_ours_6 find v(q_ours) at=288u
meas tran early_pair_6 find i(vpair) at=272.01u
meas tran i_pair_6 find i(vpair) at=288u
meas tran q_pair_6 find v(q_pair) at=288u
meas tran early_scan_6 find i(vscan) at=272.01u
meas tran i_scan_6 find i(vscan) at=288u
meas tran q_scan_6 find v(q_scan) at=288u
meas tran early_ours_7 find i(vours) at=304.01u
meas tran i_ours_7 find i(vours) at=319.99u
meas tran q_ours_7 find v(q_ours) at=319.99u
meas tran early_pair_7 find i(vpair) at=304.01u
meas tran i_pair_7 find i(vpair) at=319.99u
meas tran q_pair_7 find v(q_pair) at=319.99u
meas tran early_scan_7 find i(vscan) at=304.01u
meas tran i_scan_7 find i(vscan) at=319.99u
meas tran q_scan_7 find v(q_scan) at=319.99u
meas tran early_ours_8 find i(vours) at=336.01u
meas tran i_ours_8 find i(vours) at=352u
meas tran q_ours_8 find v(q_ours) at=352u
meas tran early_pair_8 find i(vpair) at=336.01u
meas tran i_pair_8 find i(vpair) at=352u
meas tran q_pair_8 find v(q_pair) at=352u
meas tran early_scan_8 find i(vscan) at=336.01u
meas tran i_scan_8 find i(vscan) at=352u
meas tran q_scan_8 find v(q_scan) at=352u
meas tran early_ours_9 find i(vours) at=368.01u
meas tran i_ours_9 find i(vours) at=383.99u
meas tran q_ours_9 find v(q_ours) at=383.99u
meas tran early_pair_9 find i(vpair) at=368.01u
meas tran i_pair_9 find i(vpair) at=383.99u
meas tran q_pair_9 find v(q_pair) at=383.99u
meas tran early_scan_9 find i(vscan) at=368.01u
meas tran i_scan_9 find i(vscan) at=383.99u
meas tran q_scan_9 find v(q_scan) at=383.99u
meas tran early_ours_10 find i(vours) at=400.01u
meas tran i_ours_10 find i(vours) at=416u
meas tran q_ours_10 find v(q_ours) at=416u
meas tran early_pair_10 find i(vpair) at=400.01u
meas tran i_pair_10 find i(vpair) at=416u
meas tran q_pair_10 find v(q_pair) at=416u
meas tran early_scan_10 find i(vscan) at=400.01u
meas tran i_scan_10 find i(vscan) at=416u
meas tran q_scan_10 find v(q_scan) at=416u
meas tran early_ours_11 find i(vours) at=432.01u
meas tran i_ours_11 find i(vours) at=447.99u
meas tran q_ours_11 find v(q_ours) at=447.99u
meas tran early_pair_11 find i(vpair) at=432.01u
meas tran i_pair_11 find i(vpair) at=447.99u
meas tran q_pair_11 find v(q_pair) at=447.99u
meas tran early_scan_11 find i(vscan) at=432.01u
meas tran i_scan_11 find i(vscan) at=447.99u
meas tran q_scan_11 find v(q_scan) at=447.99u
meas tran early_ours_12 find i(vours) at=464.01u
meas tran i_ours_12 find i(vours) at=480u
meas tran q_ours_12 find v(q_ours) at=480u
meas tran early_pair_12 find i(vpair) at=464.01u
meas tran i_pair_12 find i(vpair) at=480u
meas tran q_pair_12 find v(q_pair) at=480u
meas tran early_scan_12 find i(vscan) at=464.01u
meas tran i_scan_12 find i(vscan) at=480u
meas tran q_scan_12 find v(q_scan) at=480u
meas tran early_ours_13 find i(vours) at=496.01u
meas tran i_ours_13 find i(vours) at=511.99u
meas tran q_ours_13 find v(q_ours) at=511.99u
meas tran early_pair_13 find i(vpair) at=496.01u
meas tran i_pair_13 find i(vpair) at=511.99u
meas tran q_pair_13 find v(q_pair) at=511.99u
meas tran early_scan_13 find i(vscan) at=496.01u
meas tran i_scan_13 find i(vscan) at=511.99u
meas tran q_scan_13 find v(q_scan) at=511.99u
meas tran early_ours_14 find i(vours) at=528.01u
meas tran i_ours_14 find i(vours) at=544u
meas tran q_ours_14 find v(q_ours) at=544u
meas tran early_pair_14 find i(vpair) at=528.01u
meas tran i_pair_14 find i(vpair) at=544u
meas tran q_pair_14 find v(q_pair) at=544u
meas tran early_scan_14 find i(vscan) at=528.01u
meas tran i_scan_14 find i(vscan) at=544u
meas tran q_scan_14 find v(q_scan) at=544u
meas tran early_ours_15 find i(vours) at=560.01u
meas tran i_ours_15 find i(vours) at=575.99u
meas tran q_ours_15 find v(q_ours) at=575.99u
meas tran early_pair_15 find i(vpair) at=560.01u
meas tran i_pair_15 find i(vpair) at=575.99u
meas tran q_pair_15 find v(q_pair) at=575.99u
meas tran early_scan_15 find i(vscan) at=560.01u
meas tran i_scan_15 find i(vscan) at=575.99u
meas tran q_scan_15 find v(q_scan) at=575.99u
.endc
