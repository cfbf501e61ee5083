# The configuration has no [[corner]] table.

kind = "cells"
kit = "sky130"

[library]
cells = ["obm_lv__inv_1"]
