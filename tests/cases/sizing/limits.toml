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
name = "inv_vminus"
figure = "inv_hysteresis.vminus_frac"
min = 0.35
unit = "of VDD"

[[spec]]
name = "inv_width"
figure = "inv_hysteresis.width_v"
min = 0.25
unit = "V"

[[spec]]
name = "inv_centre"
figure = "inv_hysteresis.centre_frac"
min = -0.03
max = 0.03
unit = "of VDD"

[[spec]]
name = "inv_vplus_steps"
figure = "inv_steps.vplus_confirmed"
min = 1

[[spec]]
name = "buf_width"
figure = "buf_hysteresis.width_v"
min = 0.25
unit = "V"

[[spec]]
name = "inv_centre_temp"
figure = "inv_hysteresis.centre_frac"
min = -0.05
max = 0.05
unit = "of VDD"
at = {temp = [-40, 100]}
