.subckt ebp_ser2_1 Q D0 D1 S CLK VDD VSS
* INPUT INVERTERS
XMNS sn S VSS VSS sg13_lv_nmos w=0.300u l=0.13u
XMPS sn S VDD VDD sg13_lv_pmos w=0.300u l=0.13u
XMND0 d0n D0 VSS VSS sg13_lv_nmos w=0.300u l=0.13u
XMPD0 d0n D0 VDD VDD sg13_lv_pmos w=0.300u l=0.13u
XMND1 d1n D1 VSS VSS sg13_lv_nmos w=0.300u l=0.13u
XMPD1 d1n D1 VDD VDD sg13_lv_pmos w=0.300u l=0.13u
* SELECT GATES
XMNG0 d0n sn m VSS sg13_lv_nmos w=0.300u l=0.13u
XMPG0 d0n S m VDD sg13_lv_pmos w=0.300u l=0.13u
XMNG1 d1n S m VSS sg13_lv_nmos w=0.300u l=0.13u
XMPG1 d1n sn m VDD sg13_lv_pmos w=0.300u l=0.13u
* CLOCK
XMNC cn CLK VSS VSS sg13_lv_nmos w=0.500u l=0.13u
XMPC cn CLK VDD VDD sg13_lv_pmos w=0.300u l=0.13u
XMNCC cp cn VSS VSS sg13_lv_nmos w=0.300u l=0.13u
XMPCC cp cn VDD VDD sg13_lv_pmos w=0.640u l=0.13u
* MASTER LATCH, OPEN WHILE CLK IS LOW
XMNMT m cn ma VSS sg13_lv_nmos w=0.300u l=0.13u
XMPMT m cp ma VDD sg13_lv_pmos w=0.300u l=0.13u
XMNMI mb ma VSS VSS sg13_lv_nmos w=0.580u l=0.13u
XMPMI mb ma VDD VDD sg13_lv_pmos w=0.640u l=0.13u
XMNMC ma cp mfn VSS sg13_lv_nmos w=0.300u l=0.13u
XMNMF mfn mb VSS VSS sg13_lv_nmos w=0.300u l=0.13u
XMPMC ma cn mfp VDD sg13_lv_pmos w=0.300u l=0.13u
XMPMF mfp mb VDD VDD sg13_lv_pmos w=0.300u l=0.13u
* SLAVE LATCH, OPEN WHILE CLK IS HIGH
XMNST mb cp sa VSS sg13_lv_nmos w=0.580u l=0.13u
XMPST mb cn sa VDD sg13_lv_pmos w=0.640u l=0.13u
XMNSI sb sa VSS VSS sg13_lv_nmos w=0.500u l=0.13u
XMPSI sb sa VDD VDD sg13_lv_pmos w=0.800u l=0.13u
XMNSC sa cn sfn VSS sg13_lv_nmos w=0.300u l=0.13u
XMNSF sfn sb VSS VSS sg13_lv_nmos w=0.300u l=0.13u
XMPSC sa cp sfp VDD sg13_lv_pmos w=0.300u l=0.13u
XMPSF sfp sb VDD VDD sg13_lv_pmos w=0.300u l=0.13u
* OUTPUT
XMNQ Q sb VSS VSS sg13_lv_nmos w=0.580u l=0.13u
XMPQ Q sb VDD VDD sg13_lv_pmos w=0.970u l=0.13u
.ends
