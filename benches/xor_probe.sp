* ebp_xor2_1 and sg13g2_xor2_1, X falling as B rises with A = 1, inverter drivers and loads
.include sg13g2_stdcell.spice
.param edge=20p
.param start=100p
.csparam vdd={vdd}

* SUPPLY AND INPUTS
* The drivers invert, so a source at 0 holds its pin at 1.
VDD vpwr 0 {vdd}
VINA ina 0 0
VINB inb 0 PWL(0 {vdd} {start} {vdd} {start+edge} 0)

* OURS
XDAE ae ina vpwr 0 sg13g2_inv_1
XDBE be inb vpwr 0 sg13g2_inv_1
XE xe ae be vpwr 0 ebp_xor2_1
CE xe 0 3f
XLE ye xe vpwr 0 sg13g2_inv_1

* KIT
XDAK ak ina vpwr 0 sg13g2_inv_1
XDBK bk inb vpwr 0 sg13g2_inv_1
XK xk ak bk vpwr 0 sg13g2_xor2_1
CK xk 0 3f
XLK yk xk vpwr 0 sg13g2_inv_1

.control
set num_threads=1
tran 5p 3n 0 5p
let half = vdd/2
meas tran t_probe trig v(be) val=$&half rise=1 targ v(xe) val=$&half fall=1
meas tran t_probe_kit trig v(bk) val=$&half rise=1 targ v(xk) val=$&half fall=1
let d_probe = t_probe*1e9
let k_probe = t_probe_kit*1e9
print d_probe k_probe
.endc
