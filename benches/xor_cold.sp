* ebp_xor2_1 and sg13g2_xor2_1, every single-input arc from ideal ramps into 64.8 fF
.include sg13g2_stdcell.spice
.param slew=0.3294n
.param start=100p
* The ramp is linear, so its 0 % to 100 % time is the 20 % to 80 % time over 0.6.
.param ramp={slew/0.6}
.param load=64.8f
.csparam vdd={vdd}

* SUPPLY AND INPUTS
* Ideal sources are shared by every cell, since nothing that a cell draws moves them.
VDD vpwr 0 {vdd}
VHIGH high 0 {vdd}
VRISE rise 0 PWL(0 0 {start} 0 {start+ramp} {vdd})
VFALL fall 0 PWL(0 {vdd} {start} {vdd} {start+ramp} 0)

* OURS
XDARISEB0 dariseb0 rise 0 vpwr 0 ebp_xor2_1
CDARISEB0 dariseb0 0 {load}
XDAFALLB0 dafallb0 fall 0 vpwr 0 ebp_xor2_1
CDAFALLB0 dafallb0 0 {load}
XDARISEB1 dariseb1 rise high vpwr 0 ebp_xor2_1
CDARISEB1 dariseb1 0 {load}
XDAFALLB1 dafallb1 fall high vpwr 0 ebp_xor2_1
CDAFALLB1 dafallb1 0 {load}
XDBRISEA0 dbrisea0 0 rise vpwr 0 ebp_xor2_1
CDBRISEA0 dbrisea0 0 {load}
XDBFALLA0 dbfalla0 0 fall vpwr 0 ebp_xor2_1
CDBFALLA0 dbfalla0 0 {load}
XDBRISEA1 dbrisea1 high rise vpwr 0 ebp_xor2_1
CDBRISEA1 dbrisea1 0 {load}
XDBFALLA1 dbfalla1 high fall vpwr 0 ebp_xor2_1
CDBFALLA1 dbfalla1 0 {load}

* KIT
XKARISEB0 kariseb0 rise 0 vpwr 0 sg13g2_xor2_1
CKARISEB0 kariseb0 0 {load}
XKAFALLB0 kafallb0 fall 0 vpwr 0 sg13g2_xor2_1
CKAFALLB0 kafallb0 0 {load}
XKARISEB1 kariseb1 rise high vpwr 0 sg13g2_xor2_1
CKARISEB1 kariseb1 0 {load}
XKAFALLB1 kafallb1 fall high vpwr 0 sg13g2_xor2_1
CKAFALLB1 kafallb1 0 {load}
XKBRISEA0 kbrisea0 0 rise vpwr 0 sg13g2_xor2_1
CKBRISEA0 kbrisea0 0 {load}
XKBFALLA0 kbfalla0 0 fall vpwr 0 sg13g2_xor2_1
CKBFALLA0 kbfalla0 0 {load}
XKBRISEA1 kbrisea1 high rise vpwr 0 sg13g2_xor2_1
CKBRISEA1 kbrisea1 0 {load}
XKBFALLA1 kbfalla1 high fall vpwr 0 sg13g2_xor2_1
CKBFALLA1 kbfalla1 0 {load}

.control
set num_threads=1
tran 5p 2.5n 0 5p
let half = vdd/2
meas tran td_a_rise_b0 trig v(rise) val=$&half rise=1 targ v(dariseb0) val=$&half rise=1
meas tran td_a_fall_b0 trig v(fall) val=$&half fall=1 targ v(dafallb0) val=$&half fall=1
meas tran td_a_rise_b1 trig v(rise) val=$&half rise=1 targ v(dariseb1) val=$&half fall=1
meas tran td_a_fall_b1 trig v(fall) val=$&half fall=1 targ v(dafallb1) val=$&half rise=1
meas tran td_b_rise_a0 trig v(rise) val=$&half rise=1 targ v(dbrisea0) val=$&half rise=1
meas tran td_b_fall_a0 trig v(fall) val=$&half fall=1 targ v(dbfalla0) val=$&half fall=1
meas tran td_b_rise_a1 trig v(rise) val=$&half rise=1 targ v(dbrisea1) val=$&half fall=1
meas tran td_b_fall_a1 trig v(fall) val=$&half fall=1 targ v(dbfalla1) val=$&half rise=1
meas tran tk_a_rise_b0 trig v(rise) val=$&half rise=1 targ v(kariseb0) val=$&half rise=1
meas tran tk_a_fall_b0 trig v(fall) val=$&half fall=1 targ v(kafallb0) val=$&half fall=1
meas tran tk_a_rise_b1 trig v(rise) val=$&half rise=1 targ v(kariseb1) val=$&half fall=1
meas tran tk_a_fall_b1 trig v(fall) val=$&half fall=1 targ v(kafallb1) val=$&half rise=1
meas tran tk_b_rise_a0 trig v(rise) val=$&half rise=1 targ v(kbrisea0) val=$&half rise=1
meas tran tk_b_fall_a0 trig v(fall) val=$&half fall=1 targ v(kbfalla0) val=$&half fall=1
meas tran tk_b_rise_a1 trig v(rise) val=$&half rise=1 targ v(kbrisea1) val=$&half fall=1
meas tran tk_b_fall_a1 trig v(fall) val=$&half fall=1 targ v(kbfalla1) val=$&half rise=1
* DELAYS IN NS
let d_a_rise_b0 = td_a_rise_b0*1e9
let d_a_fall_b0 = td_a_fall_b0*1e9
let d_a_rise_b1 = td_a_rise_b1*1e9
let d_a_fall_b1 = td_a_fall_b1*1e9
let d_b_rise_a0 = td_b_rise_a0*1e9
let d_b_fall_a0 = td_b_fall_a0*1e9
let d_b_rise_a1 = td_b_rise_a1*1e9
let d_b_fall_a1 = td_b_fall_a1*1e9
let k_a_rise_b0 = tk_a_rise_b0*1e9
let k_a_fall_b0 = tk_a_fall_b0*1e9
let k_a_rise_b1 = tk_a_rise_b1*1e9
let k_a_fall_b1 = tk_a_fall_b1*1e9
let k_b_rise_a0 = tk_b_rise_a0*1e9
let k_b_fall_a0 = tk_b_fall_a0*1e9
let k_b_rise_a1 = tk_b_rise_a1*1e9
let k_b_fall_a1 = tk_b_fall_a1*1e9
print d_a_rise_b0 d_a_fall_b0 d_a_rise_b1 d_a_fall_b1 d_b_rise_a0 d_b_fall_a0 d_b_rise_a1 d_b_fall_a1
print k_a_rise_b0 k_a_fall_b0 k_a_rise_b1 k_a_fall_b1 k_b_rise_a0 k_b_fall_a0 k_b_rise_a1 k_b_fall_a1
.endc
