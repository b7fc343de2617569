cell = "ebp_nonext"
kit_cell = ["sg13g2_mux2_1", "sg13g2_dfrbpq_1"]
inputs = ["D0", "D1", "S", "CLK"]
supplies = ["VDD", "VSS"]

[outputs]
Q = "IQ"

[ff]
clocked_on = "CLK"
