# obm_lv__buf_1 has kind "buffer", which is not a known kind.

[obm_lv__inv_1]
kind = "combinational"
inputs = ["A"]
outputs = { Y = "!A" }

[obm_lv__buf_1]
kind = "buffer"
inputs = ["A"]
outputs = { X = "A" }
