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
name = "inv_vplus"
figure = "inv_hysteresis.vplus_frac"
max = 0.65
unit = "of VDD"

[[spec]]
name = "inv_vplus_temp"
figure = "inv_hysteresis.vplus_frac"
max = 0.65
unit = "of VDD"
at = {temp = [-40, 100]}

[[spec]]
name = "buf_skew_100ns_temp"
figure = "buf_skew.skew_pct_100ns"
max = 10
unit = "% of ramp"
at = {temp = [-40, 0, 100]}
