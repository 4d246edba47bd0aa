kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "sf_025C_1v80"
process = "sf"
vdd = 1.8
temp = 25

[[spec]]
name = "inv_runt_crossing"
figure = "inv_runt.crosses_mv"
max = 30
unit = "mV"
