.subckt sky130_fd_pr__nfet_01v8 d g s b
.param l=1 w=1
Msky130_fd_pr__nfet_01v8 d g s b nshort_model l={l} w={w}
.model nshort_model.1 nmos level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 1E-6 wmax = 3E-6 vth0 = {0.5+
.ends
