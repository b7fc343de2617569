* KIT PAIR
* sg13g2_mux2_1 into sg13g2_dfrbpq_1, with the pins of ebp_ser2_1. RESET_B is tied to VDD, as the
* benches hold it high.
.subckt ser_kit_pair Q D0 D1 S CLK VDD VSS
XMUX x D0 D1 S VDD VSS sg13g2_mux2_1
XFLOP Q CLK x VDD VDD VSS sg13g2_dfrbpq_1
.ends

* KIT MUX FLIP-FLOP
* sg13g2_sdfrbpq_1 stores SCE ? SCD : D, so S drives SCE, D1 drives SCD and D0 drives D.
.subckt ser_kit_scan Q D0 D1 S CLK VDD VSS
XFLOP Q CLK D0 VDD D1 S VDD VSS sg13g2_sdfrbpq_1
.ends
