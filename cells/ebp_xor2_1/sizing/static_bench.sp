.include sg13g2_stdcell.spice
.csparam vdd={vdd}

* CELL IN EACH INPUT STATE
VDDE00 vdde00 0 {vdd}
VAE00 ae00 0 0
VBE00 be00 0 0
XE00 xe00 ae00 be00 vdde00 0 dut

VDDE01 vdde01 0 {vdd}
VAE01 ae01 0 0
VBE01 be01 0 {vdd}
XE01 xe01 ae01 be01 vdde01 0 dut

VDDE10 vdde10 0 {vdd}
VAE10 ae10 0 {vdd}
VBE10 be10 0 0
XE10 xe10 ae10 be10 vdde10 0 dut

VDDE11 vdde11 0 {vdd}
VAE11 ae11 0 {vdd}
VBE11 be11 0 {vdd}
XE11 xe11 ae11 be11 vdde11 0 dut

* KIT REFERENCE IN EACH INPUT STATE
VDDK00 vddk00 0 {vdd}
VAK00 ak00 0 0
VBK00 bk00 0 0
XK00 xk00 ak00 bk00 vddk00 0 sg13g2_xor2_1

VDDK01 vddk01 0 {vdd}
VAK01 ak01 0 0
VBK01 bk01 0 {vdd}
XK01 xk01 ak01 bk01 vddk01 0 sg13g2_xor2_1

VDDK10 vddk10 0 {vdd}
VAK10 ak10 0 {vdd}
VBK10 bk10 0 0
XK10 xk10 ak10 bk10 vddk10 0 sg13g2_xor2_1

VDDK11 vddk11 0 {vdd}
VAK11 ak11 0 {vdd}
VBK11 bk11 0 {vdd}
XK11 xk11 ak11 bk11 vddk11 0 sg13g2_xor2_1

.control
set num_threads=1
op

* SUPPLY CURRENT
let ie_00 = -i(vdde00)
let ie_01 = -i(vdde01)
let ie_10 = -i(vdde10)
let ie_11 = -i(vdde11)
let ik_00 = -i(vddk00)
let ik_01 = -i(vddk01)
let ik_10 = -i(vddk10)
let ik_11 = -i(vddk11)

* POWER FROM ALL SOURCES
* The pass pair leaks from the high input pin to the low one, so the input sources count as well as VDD.
let pe_00 = -(v(vdde00)*i(vdde00) + v(ae00)*i(vae00) + v(be00)*i(vbe00))
let pe_01 = -(v(vdde01)*i(vdde01) + v(ae01)*i(vae01) + v(be01)*i(vbe01))
let pe_10 = -(v(vdde10)*i(vdde10) + v(ae10)*i(vae10) + v(be10)*i(vbe10))
let pe_11 = -(v(vdde11)*i(vdde11) + v(ae11)*i(vae11) + v(be11)*i(vbe11))
let pk_00 = -(v(vddk00)*i(vddk00) + v(ak00)*i(vak00) + v(bk00)*i(vbk00))
let pk_01 = -(v(vddk01)*i(vddk01) + v(ak01)*i(vak01) + v(bk01)*i(vbk01))
let pk_10 = -(v(vddk10)*i(vddk10) + v(ak10)*i(vak10) + v(bk10)*i(vbk10))
let pk_11 = -(v(vddk11)*i(vddk11) + v(ak11)*i(vak11) + v(bk11)*i(vbk11))

* LOGIC LEVELS
let x_00 = v(xe00)
let x_01 = v(xe01)
let x_10 = v(xe10)
let x_11 = v(xe11)
let xn_00 = v(xe00.x1.xn)
let xn_01 = v(xe01.x1.xn)
let xn_10 = v(xe10.x1.xn)
let xn_11 = v(xe11.x1.xn)

print ie_00 ik_00 pe_00 pk_00 x_00 xn_00 ie_01 ik_01 pe_01 pk_01 x_01 xn_01 ie_10 ik_10 pe_10 pk_10 x_10 xn_10 ie_11 ik_11 pe_11 pk_11 x_11 xn_11
.endc
