cell = "ebp_strayclock"
kit_cell = ["sg13g2_mux2_1", "sg13g2_dfrbpq_1"]
inputs = ["D0", "D1", "S", "CLK"]
supplies = ["VDD", "VSS"]

[outputs]
Q = "IQ"

[ff]
next_state = "(S&D1)|(!S&D0)"
clocked_on = "CK"
