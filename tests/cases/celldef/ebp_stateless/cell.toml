cell = "ebp_stateless"
kit_cell = "sg13g2_xor2_1"
inputs = ["A", "B"]
supplies = ["VDD", "VSS"]

[outputs]
X = "IQ ^ B"
