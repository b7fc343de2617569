.subckt ebp_xor2_1 X A B VDD VSS
* PASS-TRANSISTOR XNOR
XMN1 xn A B VSS sg13_lv_nmos w=0.30u l=0.13u
XMN2 xn B A VSS sg13_lv_nmos w=0.30u l=0.13u
XMP1 stack A VDD VDD sg13_lv_pmos w=0.97u l=0.13u
XMP2 xn B stack VDD sg13_lv_pmos w=0.97u l=0.13u
* RESTORING INVERTER
XMNI X xn VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMPI X xn VDD VDD sg13_lv_pmos w=0.97u l=0.13u
* KEEPER
XMPK xn X VDD VDD sg13_lv_pmos w=0.30u l=0.50u
* OUTPUT PULL-DOWN STACK
XMNA X A tail VSS sg13_lv_nmos w=0.58u l=0.13u
XMNB tail B VSS VSS sg13_lv_nmos w=0.58u l=0.13u
.ends
