# Two corners share the name tt_025C_1v80, the slow one first.

kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_025C_1v80"
process = "ss"
vdd = 1.60
temp = 100

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25
