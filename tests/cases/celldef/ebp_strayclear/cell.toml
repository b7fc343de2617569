cell = "ebp_strayclear"
kit_cell = ["sg13g2_xor2_1", "sg13g2_dfrbpq_1"]
inputs = ["A", "B", "CLK"]
supplies = ["VDD", "VSS"]

[outputs]
Q = "IQ"

[ff]
next_state = "A^B"
clocked_on = "CLK"
clear = "!RESET_B"
