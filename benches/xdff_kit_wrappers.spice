* KIT PAIR
* sg13g2_xor2_1 into sg13g2_dfrbpq_1, with the pins of ebp_xdfrbpq_1.
.subckt xdff_kit_pair Q A B CLK RESET_B VDD VSS
XXOR x A B VDD VSS sg13g2_xor2_1
XFLOP Q CLK x RESET_B VDD VSS sg13g2_dfrbpq_1
.ends
