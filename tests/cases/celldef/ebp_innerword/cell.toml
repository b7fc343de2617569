cell = "ebp_innerword"
kit_cell = "sg13g2_xor2_1"
inputs = ["A", "B"]
supplies = ["VDD", "VSS"]
inner = "xn"

[outputs]
X = "A ^ B"
