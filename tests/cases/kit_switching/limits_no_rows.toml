[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[spec]]
name = "buf_vplus"
figure = "buf_hysteresis.vplus_frac"
max = 0.65
unit = "of VDD"
