# The flop obm_lv__tgff_1 names no clock.

[obm_lv__tgff_1]
kind = "flop"
data = "D"
output = "Q"
