* ebp_xor2_1 static current at an operating point in each input state, beside sg13g2_xor2_1
.include sg13g2_stdcell.spice
.csparam vdd={vdd}

* CELLS IN EACH INPUT STATE
* Each cell has supply and input sources of its own, so that each current belongs to one cell in one state.
VDDE00 vdde00 0 {vdd}
VAE00 ae00 0 0
VBE00 be00 0 0
XE00 xe00 ae00 be00 vdde00 0 ebp_xor2_1

VDDE01 vdde01 0 {vdd}
VAE01 ae01 0 0
VBE01 be01 0 {vdd}
XE01 xe01 ae01 be01 vdde01 0 ebp_xor2_1

VDDE10 vdde10 0 {vdd}
VAE10 ae10 0 {vdd}
VBE10 be10 0 0
XE10 xe10 ae10 be10 vdde10 0 ebp_xor2_1

VDDE11 vdde11 0 {vdd}
VAE11 ae11 0 {vdd}
VBE11 be11 0 {vdd}
XE11 xe11 ae11 be11 vdde11 0 ebp_xor2_1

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

* CURRENT FROM ALL SOURCES
* The pass pair leaks from a high input pin to a low one, so the input sources count as well as VDD.
* Each cell's current is the power that its supply and its two input sources deliver, divided by VDD.
* A source at 0 V adds nothing, and one at VDD adds the current that it delivers.
let i_e00 = -(v(vdde00)*i(vdde00) + v(ae00)*i(vae00) + v(be00)*i(vbe00))/vdd
let i_e01 = -(v(vdde01)*i(vdde01) + v(ae01)*i(vae01) + v(be01)*i(vbe01))/vdd
let i_e10 = -(v(vdde10)*i(vdde10) + v(ae10)*i(vae10) + v(be10)*i(vbe10))/vdd
let i_e11 = -(v(vdde11)*i(vdde11) + v(ae11)*i(vae11) + v(be11)*i(vbe11))/vdd
let i_k00 = -(v(vddk00)*i(vddk00) + v(ak00)*i(vak00) + v(bk00)*i(vbk00))/vdd
let i_k01 = -(v(vddk01)*i(vddk01) + v(ak01)*i(vak01) + v(bk01)*i(vbk01))/vdd
let i_k10 = -(v(vddk10)*i(vddk10) + v(ak10)*i(vak10) + v(bk10)*i(vbk10))/vdd
let i_k11 = -(v(vddk11)*i(vddk11) + v(ak11)*i(vak11) + v(bk11)*i(vbk11))/vdd

* RATIO TO THE KIT CELL
let ratio_00 = i_e00/i_k00
let ratio_01 = i_e01/i_k01
let ratio_10 = i_e10/i_k10
let ratio_11 = i_e11/i_k11
let static_ratio = ratio_00
if ratio_01 > static_ratio
  let static_ratio = ratio_01
end
if ratio_10 > static_ratio
  let static_ratio = ratio_10
end
if ratio_11 > static_ratio
  let static_ratio = ratio_11
end

* LOGIC LEVELS
let x_e00 = v(xe00)/vdd
let x_e01 = v(xe01)/vdd
let x_e10 = v(xe10)/vdd
let x_e11 = v(xe11)/vdd
let x_k00 = v(xk00)/vdd
let x_k01 = v(xk01)/vdd
let x_k10 = v(xk10)/vdd
let x_k11 = v(xk11)/vdd
let xn_e00 = v(xe00.xn)/vdd
let xn_e01 = v(xe01.xn)/vdd
let xn_e10 = v(xe10.xn)/vdd
let xn_e11 = v(xe11.xn)/vdd

* FIGURES
print i_e00 i_k00 i_e01 i_k01 i_e10 i_k10 i_e11 i_k11
print x_e00 xn_e00 x_k00 x_e01 xn_e01 x_k01 x_e10 xn_e10 x_k10 x_e11 xn_e11 x_k11
print ratio_00 ratio_01 ratio_10 ratio_11 static_ratio
.endc
