* Thick-oxide pfet model case for the CLK capacitance testbench

.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b mult=1
.param l = 1 w = 1
Msky130_fd_pr__pfet_g5v0d10v5 d g s b case_phv l = {l} w = {w}
.ends sky130_fd_pr__pfet_g5v0d10v5

.model case_phv.1 pmos
+ level = 54 lmin = 5E-7 lmax = 6E-7 wmin = 4.2E-7
+ wmax = 7.5E-7 epsrox = 3.9 toxe = 1.175E-8
+ cgso = {1.94E-10/sw_func_tox_hv_ratio} cgdo = {1.94E-10/sw_func_tox_hv_ratio}
