cell = "ebp_unknown"
kit_cell = "sg13g2_xor2_1"
inputs = ["A", "B"]
supplies = ["VDD", "VSS"]
drive = 1

[outputs]
X = "A ^ B"
