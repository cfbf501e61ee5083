* obm_hv__fill_2 schematic

* The cell has no devices. It continues the rails, the n-well and the implant bands across 2 sites of a row.
.subckt obm_hv__fill_2 VGND VPWR
.ends
