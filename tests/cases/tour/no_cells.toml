[library]
cells = []
lef = ["lef/{cell}.lef"]
