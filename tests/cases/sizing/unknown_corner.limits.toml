kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "slow_1p08V_125C"
process = "ss"
vdd = 1.08
temp = 125

[[spec]]
name = "xn_high"
figure = "xor_high.xn_high"
min = 0.95
at = {temp = [-40, 125]}
samples = 30
corners = ["slow_1p08V_125C", "nokit_corner"]
