cell = "ebp_statepin"
kit_cell = "sg13g2_xor2_1"
inputs = ["A", "IQ"]
supplies = ["VDD", "VSS"]

[outputs]
X = "A ^ IQ"
