.param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.01+corner_factor*0.0}
.param sw_nsd_pw_cj = {0.00135+corner_factor*0.0} + MC_MM_SWITCH*GAUSS(0,0.025,1)
