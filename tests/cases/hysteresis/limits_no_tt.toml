kind = "cells"

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.6
temp = 100
