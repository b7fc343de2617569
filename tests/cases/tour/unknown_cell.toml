[library]
cells = ["ebp_xor2_1", "ebp_nokit_1"]
lef = ["lef/{cell}.lef"]
