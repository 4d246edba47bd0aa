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

[[corner]]
name = "fs_025C_1v80"
process = "fs"
vdd = 1.8
temp = 25

[[spec]]
name = "buf_centre"
figure = "buf_hysteresis.centre_frac"
min = -0.03
max = 0.03
unit = "of VDD"

[[spec]]
name = "buf_skew_10ns"
figure = "buf_skew.skew_pct_100ns"
max = 6
unit = "% of ramp"

[[spec]]
name = "buf_skew_100ns"
figure = "buf_skew.skew_pct_100ns"
max = 6
unit = "% of ramp"

[[spec]]
name = "buf_skew_10ns_temp"
figure = "buf_skew.skew_pct_10ns"
max = 10
unit = "% of ramp"
at = {temp = [-40, 100]}
