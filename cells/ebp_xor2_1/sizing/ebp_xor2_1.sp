.subckt ebp_xor2_1 X A B VDD VSS wpass=0.58u wstack=0.80u wninv=0.58u wpinv=0.15u wkeep=0.15u lkeep=0.50u

* PASS PAIR
XMN1 xn A B VSS sg13_lv_nmos w={wpass} l=0.13u
XMN2 xn B A VSS sg13_lv_nmos w={wpass} l=0.13u

* PULL-UP STACK
XMP1 p1 A VDD VDD sg13_lv_pmos w={wstack} l=0.13u
XMP2 xn B p1 VDD sg13_lv_pmos w={wstack} l=0.13u

* RESTORING INVERTER
XMNI X xn VSS VSS sg13_lv_nmos w={wninv} l=0.13u
XMPI X xn VDD VDD sg13_lv_pmos w={wpinv} l=0.13u

* KEEPER
XMPK xn X VDD VDD sg13_lv_pmos w={wkeep} l={lkeep}

.ends
