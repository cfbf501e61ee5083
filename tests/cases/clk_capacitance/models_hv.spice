* Thick-oxide model case for the CLK capacitance testbench

* The pfet lives in an included file, as a split model file would have it
.include models_hv_pfet.spice

.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b mult=1
.param l = 1 w = 1
Msky130_fd_pr__nfet_g5v0d10v5 d g s b case_nhv l = {l} w = {w}
.ends sky130_fd_pr__nfet_g5v0d10v5

.model case_nhv.1 nmos
+ level = 54 lmin = 5E-7 lmax = 6E-7 wmin = 4.2E-7
+ wmax = 7.5E-7 epsrox = 3.9 toxe = 1.16E-8
+ cgso = {2.75E-10/sw_func_tox_hv_ratio} cgdo = {2.75E-10/sw_func_tox_hv_ratio}

.model case_nhv.2 nmos
+ level = 54 lmin = 5E-7 lmax = 6E-7 wmin = 7.5E-7
+ wmax = 1E-6 epsrox = 3.9 toxe = 1.2E-8
+ cgso = 3E-10 cgdo = 3E-10
