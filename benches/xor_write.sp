* ebp_xor2_1 write of xn to 0 as A falls with B = 1, from every earlier state and into 300 fF
.include sg13g2_stdcell.spice
.param edge=20p
.param first=100p
.param second=1.1n
.param write=3.1n
.csparam vdd={vdd}

* SUPPLY
VDD vpwr 0 {vdd}

* HISTORIES
* The drivers invert, so each source carries the complement of its pin. From the operating point
* at the first state, the pins move at first and second, and A falls at write, 2 ns after A = B = 1.
* 1: 00 -> 01 -> 11
VINA1 ina1 0 PWL(0 {vdd} {second} {vdd} {second+edge} 0 {write} 0 {write+edge} {vdd})
VINB1 inb1 0 PWL(0 {vdd} {first} {vdd} {first+edge} 0)
* 2: 11 -> 01 -> 11
VINA2 ina2 0 PWL(0 0 {first} 0 {first+edge} {vdd} {second} {vdd} {second+edge} 0 {write} 0 {write+edge} {vdd})
VINB2 inb2 0 0
* 3: 00 -> 10 -> 11
VINA3 ina3 0 PWL(0 {vdd} {first} {vdd} {first+edge} 0 {write} 0 {write+edge} {vdd})
VINB3 inb3 0 PWL(0 {vdd} {second} {vdd} {second+edge} 0)
* 4: 11 -> 10 -> 11
VINA4 ina4 0 PWL(0 0 {write} 0 {write+edge} {vdd})
VINB4 inb4 0 PWL(0 0 {first} 0 {first+edge} {vdd} {second} {vdd} {second+edge} 0)
* 5: 11 held, into the largest Liberty load
* X rises slowly into 300 fF, so the keeper stays on and the pass device alone must pull xn down.
VINA5 ina5 0 PWL(0 0 {write} 0 {write+edge} {vdd})
VINB5 inb5 0 0

* CELLS
XDA1 a1 ina1 vpwr 0 sg13g2_inv_1
XDB1 b1 inb1 vpwr 0 sg13g2_inv_1
X1 x1 a1 b1 vpwr 0 ebp_xor2_1
C1 x1 0 3f
XL1 y1 x1 vpwr 0 sg13g2_inv_1
XDA2 a2 ina2 vpwr 0 sg13g2_inv_1
XDB2 b2 inb2 vpwr 0 sg13g2_inv_1
X2 x2 a2 b2 vpwr 0 ebp_xor2_1
C2 x2 0 3f
XL2 y2 x2 vpwr 0 sg13g2_inv_1
XDA3 a3 ina3 vpwr 0 sg13g2_inv_1
XDB3 b3 inb3 vpwr 0 sg13g2_inv_1
X3 x3 a3 b3 vpwr 0 ebp_xor2_1
C3 x3 0 3f
XL3 y3 x3 vpwr 0 sg13g2_inv_1
XDA4 a4 ina4 vpwr 0 sg13g2_inv_1
XDB4 b4 inb4 vpwr 0 sg13g2_inv_1
X4 x4 a4 b4 vpwr 0 ebp_xor2_1
C4 x4 0 3f
XL4 y4 x4 vpwr 0 sg13g2_inv_1
XDA5 a5 ina5 vpwr 0 sg13g2_inv_1
XDB5 b5 inb5 vpwr 0 sg13g2_inv_1
X5 x5 a5 b5 vpwr 0 ebp_xor2_1
C5 x5 0 300f

.control
set num_threads=1
tran 5p 4.3n 0 5p
let half = vdd/2
let low = 0.1*vdd
meas tran t_write_1 trig v(a1) val=$&half fall=1 td=3n targ v(x1.xn) val=$&low fall=1 td=3n
meas tran t_write_2 trig v(a2) val=$&half fall=1 td=3n targ v(x2.xn) val=$&low fall=1 td=3n
meas tran t_write_3 trig v(a3) val=$&half fall=1 td=3n targ v(x3.xn) val=$&low fall=1 td=3n
meas tran t_write_4 trig v(a4) val=$&half fall=1 td=3n targ v(x4.xn) val=$&low fall=1 td=3n
meas tran t_write_5 trig v(a5) val=$&half fall=1 td=3n targ v(x5.xn) val=$&low fall=1 td=3n
let xn_write_1 = t_write_1*1e9
let xn_write_2 = t_write_2*1e9
let xn_write_3 = t_write_3*1e9
let xn_write_4 = t_write_4*1e9
let xn_write_5 = t_write_5*1e9
let xn_write = xn_write_1
if xn_write_2 > xn_write
  let xn_write = xn_write_2
end
if xn_write_3 > xn_write
  let xn_write = xn_write_3
end
if xn_write_4 > xn_write
  let xn_write = xn_write_4
end
if xn_write_5 > xn_write
  let xn_write = xn_write_5
end
print xn_write_1 xn_write_2 xn_write_3 xn_write_4 xn_write_5 xn_write
.endc
