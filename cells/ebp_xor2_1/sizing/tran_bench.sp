.include sg13g2_stdcell.spice
.csparam vdd={vdd}
.csparam recovery_time={recovery_time}
.csparam write_time={write_time}
.csparam write_level={write_level}
.param edge=20p

* SUPPLIES
VDDD vddd 0 {vdd}
VDDC vddc 0 {vdd}
VDDK vddk 0 {vdd}

* CLEAN EDGES
* The sources drive inverters, so the pins carry the complement. Per 10 ns slot A is 1 1 0 1 1 0 0 0 1 and B is 0 1 1 1 0 0 1 0 0.
VINA ina 0 PWL(0 0 12n 0 {12n+edge} {vdd} 22n {vdd} {22n+edge} 0 42n 0 {42n+edge} {vdd} 72n {vdd} {72n+edge} 0)
VINB inb 0 PWL(0 {vdd} 2n {vdd} {2n+edge} 0 32n 0 {32n+edge} {vdd} 52n {vdd} {52n+edge} 0 62n 0 {62n+edge} {vdd})

* CELL UNDER TEST
* The driver wraps the sized cell as dut.
XDA a ina vddd 0 sg13g2_inv_1
XDB b inb vddd 0 sg13g2_inv_1
XDUT x a b vddc 0 dut
CX x 0 4f

* KIT REFERENCE
XKA ak ina vddd 0 sg13g2_inv_1
XKB bk inb vddd 0 sg13g2_inv_1
XKIT xk ak bk vddk 0 sg13g2_xor2_1
CXK xk 0 4f

.control
set num_threads=1
tran 2p 82n 0 10p
let half = vdd/2
let low = write_level*vdd

* B RISES WITH A HIGH
meas tran tin_b_up_a1 when v(b)=$&half rise=1 td=1.5n
let at_b_up_a1 = tin_b_up_a1 + recovery_time
meas tran xn_b_up_a1 find v(xdut.x1.xn) at=$&at_b_up_a1
meas tran dx_b_up_a1 trig v(b) val=$&half rise=1 td=1.5n targ v(x) val=$&half fall=1 td=1.5n
meas tran dk_b_up_a1 trig v(bk) val=$&half rise=1 td=1.5n targ v(xk) val=$&half fall=1 td=1.5n

* A FALLS WITH B HIGH
meas tran tin_a_dn_b1 when v(a)=$&half fall=1 td=11.5n
let at_a_dn_b1 = tin_a_dn_b1 + write_time
meas tran xn_a_dn_b1 find v(xdut.x1.xn) at=$&at_a_dn_b1
meas tran tw_a_dn_b1 trig v(a) val=$&half fall=1 td=11.5n targ v(xdut.x1.xn) val=$&low fall=1 td=11.5n
meas tran dx_a_dn_b1 trig v(a) val=$&half fall=1 td=11.5n targ v(x) val=$&half rise=1 td=11.5n
meas tran dk_a_dn_b1 trig v(ak) val=$&half fall=1 td=11.5n targ v(xk) val=$&half rise=1 td=11.5n

* A RISES WITH B HIGH
meas tran tin_a_up_b1 when v(a)=$&half rise=1 td=21.5n
let at_a_up_b1 = tin_a_up_b1 + recovery_time
meas tran xn_a_up_b1 find v(xdut.x1.xn) at=$&at_a_up_b1
meas tran dx_a_up_b1 trig v(a) val=$&half rise=1 td=21.5n targ v(x) val=$&half fall=1 td=21.5n
meas tran dk_a_up_b1 trig v(ak) val=$&half rise=1 td=21.5n targ v(xk) val=$&half fall=1 td=21.5n

* B FALLS WITH A HIGH
meas tran tin_b_dn_a1 when v(b)=$&half fall=1 td=31.5n
let at_b_dn_a1 = tin_b_dn_a1 + write_time
meas tran xn_b_dn_a1 find v(xdut.x1.xn) at=$&at_b_dn_a1
meas tran tw_b_dn_a1 trig v(b) val=$&half fall=1 td=31.5n targ v(xdut.x1.xn) val=$&low fall=1 td=31.5n
meas tran dx_b_dn_a1 trig v(b) val=$&half fall=1 td=31.5n targ v(x) val=$&half rise=1 td=31.5n
meas tran dk_b_dn_a1 trig v(bk) val=$&half fall=1 td=31.5n targ v(xk) val=$&half rise=1 td=31.5n

* A FALLS WITH B LOW
meas tran tin_a_dn_b0 when v(a)=$&half fall=1 td=41.5n
let at_a_dn_b0 = tin_a_dn_b0 + recovery_time
meas tran xn_a_dn_b0 find v(xdut.x1.xn) at=$&at_a_dn_b0
meas tran dx_a_dn_b0 trig v(a) val=$&half fall=1 td=41.5n targ v(x) val=$&half fall=1 td=41.5n
meas tran dk_a_dn_b0 trig v(ak) val=$&half fall=1 td=41.5n targ v(xk) val=$&half fall=1 td=41.5n

* B RISES WITH A LOW
meas tran tin_b_up_a0 when v(b)=$&half rise=1 td=51.5n
let at_b_up_a0 = tin_b_up_a0 + write_time
meas tran xn_b_up_a0 find v(xdut.x1.xn) at=$&at_b_up_a0
meas tran tw_b_up_a0 trig v(b) val=$&half rise=1 td=51.5n targ v(xdut.x1.xn) val=$&low fall=1 td=51.5n
meas tran dx_b_up_a0 trig v(b) val=$&half rise=1 td=51.5n targ v(x) val=$&half rise=1 td=51.5n
meas tran dk_b_up_a0 trig v(bk) val=$&half rise=1 td=51.5n targ v(xk) val=$&half rise=1 td=51.5n

* B FALLS WITH A LOW
meas tran tin_b_dn_a0 when v(b)=$&half fall=1 td=61.5n
let at_b_dn_a0 = tin_b_dn_a0 + recovery_time
meas tran xn_b_dn_a0 find v(xdut.x1.xn) at=$&at_b_dn_a0
meas tran dx_b_dn_a0 trig v(b) val=$&half fall=1 td=61.5n targ v(x) val=$&half fall=1 td=61.5n
meas tran dk_b_dn_a0 trig v(bk) val=$&half fall=1 td=61.5n targ v(xk) val=$&half fall=1 td=61.5n

* A RISES WITH B LOW
meas tran tin_a_up_b0 when v(a)=$&half rise=1 td=71.5n
let at_a_up_b0 = tin_a_up_b0 + write_time
meas tran xn_a_up_b0 find v(xdut.x1.xn) at=$&at_a_up_b0
meas tran tw_a_up_b0 trig v(a) val=$&half rise=1 td=71.5n targ v(xdut.x1.xn) val=$&low fall=1 td=71.5n
meas tran dx_a_up_b0 trig v(a) val=$&half rise=1 td=71.5n targ v(x) val=$&half rise=1 td=71.5n
meas tran dk_a_up_b0 trig v(ak) val=$&half rise=1 td=71.5n targ v(xk) val=$&half rise=1 td=71.5n
.endc
