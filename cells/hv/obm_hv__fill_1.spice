* obm_hv__fill_1 schematic

* The cell has no devices. It continues the rails, the n-well and the implant bands across 1 site of a row.
.subckt obm_hv__fill_1 VGND VPWR
.ends
