cell = "ebp_innerpin"
kit_cell = "sg13g2_xor2_1"
inputs = ["A", "B"]
supplies = ["VDD", "VSS"]
inner = ["A"]

[outputs]
X = "A ^ B"
