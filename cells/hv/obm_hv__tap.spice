* obm_hv__tap schematic

* The cell has no devices. Its p-tap ties the substrate to VGND and its n-tap ties the n-well to VPWR.
.subckt obm_hv__tap VGND VPWR
.ends
