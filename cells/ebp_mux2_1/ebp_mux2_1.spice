.subckt ebp_mux2_1 X A0 A1 S VDD VSS
* SELECT INVERTER
XMNS Sb S VSS VSS sg13_lv_nmos w=0.58u l=0.13u
XMPS Sb S VDD VDD sg13_lv_pmos w=0.97u l=0.13u
* TRANSMISSION GATES
XMN0 A0 Sb m VSS sg13_lv_nmos w=0.58u l=0.13u
XMP0 A0 S m VDD sg13_lv_pmos w=0.97u l=0.13u
XMN1 A1 S m VSS sg13_lv_nmos w=0.58u l=0.13u
XMP1 A1 Sb m VDD sg13_lv_pmos w=0.97u l=0.13u
* OUTPUT BUFFER
XMNB mb m VSS VSS sg13_lv_nmos w=0.58u l=0.13u
XMPB mb m VDD VDD sg13_lv_pmos w=0.97u l=0.13u
XMNX X mb VSS VSS sg13_lv_nmos w=0.58u l=0.13u
XMPX X mb VDD VDD sg13_lv_pmos w=0.97u l=0.13u
.ends
