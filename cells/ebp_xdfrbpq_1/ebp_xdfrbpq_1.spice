.subckt ebp_xdfrbpq_1 Q A B CLK RESET_B VDD VSS
* INPUT INVERTERS
XMNA an A VSS VSS sg13_lv_nmos w=0.300u l=0.13u
XMPA an A VDD VDD sg13_lv_pmos w=0.300u l=0.13u
XMNB bn B VSS VSS sg13_lv_nmos w=0.300u l=0.13u
XMPB bn B VDD VDD sg13_lv_pmos w=0.300u l=0.13u
XMNBB bb bn VSS VSS sg13_lv_nmos w=0.300u l=0.13u
XMPBB bb bn VDD VDD sg13_lv_pmos w=0.300u l=0.13u
* XNOR GATES
XMNG0 bn an x VSS sg13_lv_nmos w=0.300u l=0.13u
XMPG0 bn A x VDD sg13_lv_pmos w=0.300u l=0.13u
XMNG1 bb A x VSS sg13_lv_nmos w=0.300u l=0.13u
XMPG1 bb an x VDD sg13_lv_pmos w=0.300u l=0.13u
* CLOCK
XMNC cn CLK VSS VSS sg13_lv_nmos w=0.580u l=0.13u
XMPC cn CLK VDD VDD sg13_lv_pmos w=0.300u l=0.13u
XMNCC cp cn VSS VSS sg13_lv_nmos w=0.300u l=0.13u
XMPCC cp cn VDD VDD sg13_lv_pmos w=0.640u l=0.13u
* MASTER LATCH, OPEN WHILE CLK IS LOW
XMNMT x cn ma VSS sg13_lv_nmos w=0.300u l=0.13u
XMPMT x cp ma VDD sg13_lv_pmos w=0.300u l=0.13u
XMNMI mb ma VSS VSS sg13_lv_nmos w=0.580u l=0.13u
XMPMI mb ma VDD VDD sg13_lv_pmos w=0.970u l=0.13u
* The feedback is a NAND2 of mb and RESET_B, so that reset forces ma high while CLK is high.
XMNMC ma cp mfn VSS sg13_lv_nmos w=0.300u l=0.13u
XMNMF mfn mb mrn VSS sg13_lv_nmos w=0.300u l=0.13u
XMNMR mrn RESET_B VSS VSS sg13_lv_nmos w=0.300u l=0.13u
XMPMC ma cn mfp VDD sg13_lv_pmos w=0.300u l=0.13u
XMPMF mfp mb VDD VDD sg13_lv_pmos w=0.300u l=0.13u
XMPMR mfp RESET_B VDD VDD sg13_lv_pmos w=0.300u l=0.13u
* SLAVE LATCH, OPEN WHILE CLK IS HIGH
XMNST mb cp sa VSS sg13_lv_nmos w=0.580u l=0.13u
XMPST mb cn sa VDD sg13_lv_pmos w=0.640u l=0.13u
* The forward stage is a NAND2 of sa and RESET_B, so that reset holds Q low for either CLK level.
XMNSI sb sa srn VSS sg13_lv_nmos w=0.580u l=0.13u
XMNSR srn RESET_B VSS VSS sg13_lv_nmos w=0.580u l=0.13u
XMPSI sb sa VDD VDD sg13_lv_pmos w=0.800u l=0.13u
XMPSR sb RESET_B VDD VDD sg13_lv_pmos w=0.300u l=0.13u
XMNSC sa cn sfn VSS sg13_lv_nmos w=0.300u l=0.13u
XMNSF sfn sb VSS VSS sg13_lv_nmos w=0.300u l=0.13u
XMPSC sa cp sfp VDD sg13_lv_pmos w=0.300u l=0.13u
XMPSF sfp sb VDD VDD sg13_lv_pmos w=0.300u l=0.13u
* OUTPUT
XMNQ Q sb VSS VSS sg13_lv_nmos w=0.580u l=0.13u
XMPQ Q sb VDD VDD sg13_lv_pmos w=0.970u l=0.13u
.ends
