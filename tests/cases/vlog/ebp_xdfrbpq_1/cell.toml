cell = "ebp_xdfrbpq_1"
kit_cell = ["sg13g2_xor2_1", "sg13g2_dfrbpq_1"]
inputs = ["A", "B", "CLK", "RESET_B"]
supplies = ["VDD", "VSS"]

[outputs]
Q = "IQ"

[ff]
next_state = "A^B"
clocked_on = "CLK"
clear = "!RESET_B"
