* Model case for the CLK capacitance testbench

.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1
Msky130_fd_pr__nfet_01v8 d g s b case_model l = {l} w = {w}
.ends sky130_fd_pr__nfet_01v8

.model case_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 1E-6
+ wmax = 3E-6 epsrox = 3.9 toxe = 5E-9
+ cgso = {3E-10/sw_func_tox_lv_ratio} cgdo = {3E-10/sw_func_tox_lv_ratio}

.model case_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ wmax = 1E-6 epsrox = 3.9 toxe = 4E-9
+ cgso = {2E-10/sw_func_tox_lv_ratio} cgdo = 1E-10
