kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "fs_025C_1v80"
process = "fs"
vdd = 1.8
temp = 25
