* ebp_xor2_1 xn level 5 ns after A = B = 1 is reached from A != B
.include sg13g2_stdcell.spice
.param edge=20p
.param start=100p
.param after=5n
.csparam vdd={vdd}
.csparam after={after}

* SUPPLY
VDD vpwr 0 {vdd}

* B RISES WITH A = 1
* The drivers invert, so a source at 0 holds its pin at 1.
VINA1 ina1 0 0
VINB1 inb1 0 PWL(0 {vdd} {start} {vdd} {start+edge} 0)
XDA1 a1 ina1 vpwr 0 sg13g2_inv_1
XDB1 b1 inb1 vpwr 0 sg13g2_inv_1
X1 x1 a1 b1 vpwr 0 ebp_xor2_1
C1 x1 0 3f
XL1 y1 x1 vpwr 0 sg13g2_inv_1

* A RISES WITH B = 1
VINA2 ina2 0 PWL(0 {vdd} {start} {vdd} {start+edge} 0)
VINB2 inb2 0 0
XDA2 a2 ina2 vpwr 0 sg13g2_inv_1
XDB2 b2 inb2 vpwr 0 sg13g2_inv_1
X2 x2 a2 b2 vpwr 0 ebp_xor2_1
C2 x2 0 3f
XL2 y2 x2 vpwr 0 sg13g2_inv_1

.control
set num_threads=1
tran 5p 5.4n 0 5p
let half = vdd/2
meas tran t_b_rise when v(b1)=$&half rise=1
meas tran t_a_rise when v(a2)=$&half rise=1
let at_b = t_b_rise + after
let at_a = t_a_rise + after
meas tran v_b_rise find v(x1.xn) at=$&at_b
meas tran v_a_rise find v(x2.xn) at=$&at_a
let xn_high_b = v_b_rise/vdd
let xn_high_a = v_a_rise/vdd
let xn_high = xn_high_b
if xn_high_a < xn_high_b
  let xn_high = xn_high_a
end
print xn_high_b xn_high_a xn_high
.endc
