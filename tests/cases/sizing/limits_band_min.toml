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
name = "inv_runt_band"
figure = "inv_runt.band_mv"
min = 0
max = 1.0
unit = "mV"
