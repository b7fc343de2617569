* output stack of ebp_xor2_1 alone, discharging a large load, and its on-current
.param load=300f
.csparam vdd={vdd}

* FALL FROM VDD
* The gates are on from the start and X is released from VDD, so only the stack moves X.
VG g 0 {vdd}
XFALL x g g 0 stack
CL x 0 {load}
.ic v(x)={vdd}

* ON-CURRENT
VX d 0 {vdd}
XHELD d g g 0 stack

.control
set num_threads=1
let half = vdd/2
dc vx $&half $&vdd $&half
let i_half = -i(vx)[0]
let i_full = -i(vx)[1]
print i_half i_full
tran 5p 5n 0 5p
meas tran t_fall when v(x)=$&half fall=1
.endc
