kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[spec]]
name = "inv_width_low_supply"
figure = "inv_hysteresis.width_v"
min = 0.25
unit = "V"
at = {vdd = [1.6]}
