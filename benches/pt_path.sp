* sg13g2_buf_1 driving each diffusion input of ebp_xor2_1 and ebp_mux2_1, whose X drives four sg13g2_inv_1
.include sg13g2_stdcell.spice
.param slew=0.0966n
* The ramp is linear, so its 0 % to 100 % time is the 20 % to 80 % time over 0.6.
.param ramp={slew/0.6}
.param rise_at=100p
.param fall_at=2.1n
.csparam vdd={vdd}
.csparam slew={slew}
.csparam fall_at={fall_at}

* SUPPLY AND SOURCE
* One ideal source drives every buffer, since nothing that a buffer draws moves it.
VDD vpwr 0 {vdd}
VHIGH high 0 {vdd}
VIN in 0 PWL(0 0 {rise_at} 0 {rise_at+ramp} {vdd} {fall_at} {vdd} {fall_at+ramp} 0)

* XOR A, B HIGH
* With B = 1, A drives xn through the diffusion of the pass device gated by B, and X = !A.
XXOR_A_BUFFER xor_a_drive in vpwr 0 sg13g2_buf_1
XXOR_A_CELL xor_a_x xor_a_drive high vpwr 0 ebp_xor2_1
XXOR_A_LOAD0 xor_a_y0 xor_a_x vpwr 0 sg13g2_inv_1
XXOR_A_LOAD1 xor_a_y1 xor_a_x vpwr 0 sg13g2_inv_1
XXOR_A_LOAD2 xor_a_y2 xor_a_x vpwr 0 sg13g2_inv_1
XXOR_A_LOAD3 xor_a_y3 xor_a_x vpwr 0 sg13g2_inv_1

* XOR B, A HIGH
XXOR_B_BUFFER xor_b_drive in vpwr 0 sg13g2_buf_1
XXOR_B_CELL xor_b_x high xor_b_drive vpwr 0 ebp_xor2_1
XXOR_B_LOAD0 xor_b_y0 xor_b_x vpwr 0 sg13g2_inv_1
XXOR_B_LOAD1 xor_b_y1 xor_b_x vpwr 0 sg13g2_inv_1
XXOR_B_LOAD2 xor_b_y2 xor_b_x vpwr 0 sg13g2_inv_1
XXOR_B_LOAD3 xor_b_y3 xor_b_x vpwr 0 sg13g2_inv_1

* MUX A0, S LOW, A1 LOW
XMUX_A0_BUFFER mux_a0_drive in vpwr 0 sg13g2_buf_1
XMUX_A0_CELL mux_a0_x mux_a0_drive 0 0 vpwr 0 ebp_mux2_1
XMUX_A0_LOAD0 mux_a0_y0 mux_a0_x vpwr 0 sg13g2_inv_1
XMUX_A0_LOAD1 mux_a0_y1 mux_a0_x vpwr 0 sg13g2_inv_1
XMUX_A0_LOAD2 mux_a0_y2 mux_a0_x vpwr 0 sg13g2_inv_1
XMUX_A0_LOAD3 mux_a0_y3 mux_a0_x vpwr 0 sg13g2_inv_1

* MUX A1, S HIGH, A0 LOW
XMUX_A1_BUFFER mux_a1_drive in vpwr 0 sg13g2_buf_1
XMUX_A1_CELL mux_a1_x 0 mux_a1_drive high vpwr 0 ebp_mux2_1
XMUX_A1_LOAD0 mux_a1_y0 mux_a1_x vpwr 0 sg13g2_inv_1
XMUX_A1_LOAD1 mux_a1_y1 mux_a1_x vpwr 0 sg13g2_inv_1
XMUX_A1_LOAD2 mux_a1_y2 mux_a1_x vpwr 0 sg13g2_inv_1
XMUX_A1_LOAD3 mux_a1_y3 mux_a1_x vpwr 0 sg13g2_inv_1

.control
set num_threads=1
tran 1p 4n 0 2p
let half = vdd/2
* Each fall-edge measure starts at the falling ramp, so that no crossing of the rise edge is taken.
meas tran t_xor_a_rise_buffer trig v(in) val=$&half rise=1 targ v(xor_a_drive) val=$&half rise=1
meas tran t_xor_a_rise_cell trig v(xor_a_drive) val=$&half rise=1 targ v(xor_a_x) val=$&half fall=1
meas tran t_xor_a_rise_path trig v(in) val=$&half rise=1 targ v(xor_a_x) val=$&half fall=1
meas tran t_xor_a_fall_buffer trig v(in) val=$&half td=$&fall_at fall=1 targ v(xor_a_drive) val=$&half td=$&fall_at fall=1
meas tran t_xor_a_fall_cell trig v(xor_a_drive) val=$&half td=$&fall_at fall=1 targ v(xor_a_x) val=$&half td=$&fall_at rise=1
meas tran t_xor_a_fall_path trig v(in) val=$&half td=$&fall_at fall=1 targ v(xor_a_x) val=$&half td=$&fall_at rise=1
meas tran t_xor_b_rise_buffer trig v(in) val=$&half rise=1 targ v(xor_b_drive) val=$&half rise=1
meas tran t_xor_b_rise_cell trig v(xor_b_drive) val=$&half rise=1 targ v(xor_b_x) val=$&half fall=1
meas tran t_xor_b_rise_path trig v(in) val=$&half rise=1 targ v(xor_b_x) val=$&half fall=1
meas tran t_xor_b_fall_buffer trig v(in) val=$&half td=$&fall_at fall=1 targ v(xor_b_drive) val=$&half td=$&fall_at fall=1
meas tran t_xor_b_fall_cell trig v(xor_b_drive) val=$&half td=$&fall_at fall=1 targ v(xor_b_x) val=$&half td=$&fall_at rise=1
meas tran t_xor_b_fall_path trig v(in) val=$&half td=$&fall_at fall=1 targ v(xor_b_x) val=$&half td=$&fall_at rise=1
meas tran t_mux_a0_rise_buffer trig v(in) val=$&half rise=1 targ v(mux_a0_drive) val=$&half rise=1
meas tran t_mux_a0_rise_cell trig v(mux_a0_drive) val=$&half rise=1 targ v(mux_a0_x) val=$&half rise=1
meas tran t_mux_a0_rise_path trig v(in) val=$&half rise=1 targ v(mux_a0_x) val=$&half rise=1
meas tran t_mux_a0_fall_buffer trig v(in) val=$&half td=$&fall_at fall=1 targ v(mux_a0_drive) val=$&half td=$&fall_at fall=1
meas tran t_mux_a0_fall_cell trig v(mux_a0_drive) val=$&half td=$&fall_at fall=1 targ v(mux_a0_x) val=$&half td=$&fall_at fall=1
meas tran t_mux_a0_fall_path trig v(in) val=$&half td=$&fall_at fall=1 targ v(mux_a0_x) val=$&half td=$&fall_at fall=1
meas tran t_mux_a1_rise_buffer trig v(in) val=$&half rise=1 targ v(mux_a1_drive) val=$&half rise=1
meas tran t_mux_a1_rise_cell trig v(mux_a1_drive) val=$&half rise=1 targ v(mux_a1_x) val=$&half rise=1
meas tran t_mux_a1_rise_path trig v(in) val=$&half rise=1 targ v(mux_a1_x) val=$&half rise=1
meas tran t_mux_a1_fall_buffer trig v(in) val=$&half td=$&fall_at fall=1 targ v(mux_a1_drive) val=$&half td=$&fall_at fall=1
meas tran t_mux_a1_fall_cell trig v(mux_a1_drive) val=$&half td=$&fall_at fall=1 targ v(mux_a1_x) val=$&half td=$&fall_at fall=1
meas tran t_mux_a1_fall_path trig v(in) val=$&half td=$&fall_at fall=1 targ v(mux_a1_x) val=$&half td=$&fall_at fall=1
* DELAYS IN NS
let slew_ns = slew*1e9
let d_xor_a_rise_buffer = t_xor_a_rise_buffer*1e9
let d_xor_a_rise_cell = t_xor_a_rise_cell*1e9
let d_xor_a_rise_path = t_xor_a_rise_path*1e9
let d_xor_a_fall_buffer = t_xor_a_fall_buffer*1e9
let d_xor_a_fall_cell = t_xor_a_fall_cell*1e9
let d_xor_a_fall_path = t_xor_a_fall_path*1e9
let d_xor_b_rise_buffer = t_xor_b_rise_buffer*1e9
let d_xor_b_rise_cell = t_xor_b_rise_cell*1e9
let d_xor_b_rise_path = t_xor_b_rise_path*1e9
let d_xor_b_fall_buffer = t_xor_b_fall_buffer*1e9
let d_xor_b_fall_cell = t_xor_b_fall_cell*1e9
let d_xor_b_fall_path = t_xor_b_fall_path*1e9
let d_mux_a0_rise_buffer = t_mux_a0_rise_buffer*1e9
let d_mux_a0_rise_cell = t_mux_a0_rise_cell*1e9
let d_mux_a0_rise_path = t_mux_a0_rise_path*1e9
let d_mux_a0_fall_buffer = t_mux_a0_fall_buffer*1e9
let d_mux_a0_fall_cell = t_mux_a0_fall_cell*1e9
let d_mux_a0_fall_path = t_mux_a0_fall_path*1e9
let d_mux_a1_rise_buffer = t_mux_a1_rise_buffer*1e9
let d_mux_a1_rise_cell = t_mux_a1_rise_cell*1e9
let d_mux_a1_rise_path = t_mux_a1_rise_path*1e9
let d_mux_a1_fall_buffer = t_mux_a1_fall_buffer*1e9
let d_mux_a1_fall_cell = t_mux_a1_fall_cell*1e9
let d_mux_a1_fall_path = t_mux_a1_fall_path*1e9
print slew_ns
print d_xor_a_rise_buffer d_xor_a_rise_cell d_xor_a_rise_path d_xor_a_fall_buffer d_xor_a_fall_cell d_xor_a_fall_path
print d_xor_b_rise_buffer d_xor_b_rise_cell d_xor_b_rise_path d_xor_b_fall_buffer d_xor_b_fall_cell d_xor_b_fall_path
print d_mux_a0_rise_buffer d_mux_a0_rise_cell d_mux_a0_rise_path d_mux_a0_fall_buffer d_mux_a0_fall_cell d_mux_a0_fall_path
print d_mux_a1_rise_buffer d_mux_a1_rise_cell d_mux_a1_rise_path d_mux_a1_fall_buffer d_mux_a1_fall_cell d_mux_a1_fall_path
.endc
