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
name = "inv_width"
figure = "inv_hysteresis.width_v"
min = 0.25
unit = "V"

[[spec]]
name = "inv_runt_band"
figure = "inv_runt.band_mv"
max = 1.0
unit = "mV"

[[spec]]
name = "inv_runt_band_temp"
figure = "inv_runt.band_mv"
max = 1.0
unit = "mV"
at = {temp = [-40, 100]}

[[spec]]
name = "buf_runt_band"
figure = "buf_runt.band_mv"
max = 1.0
unit = "mV"
