.option scale=1.0u
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
+ swx_vth={sw_vth0_sky130_fd_pr__nfet_01v8+MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
+ swx_nrds={89.1*nf/w+443.5}
Msky130_fd_pr__nfet_01v8 d g s b nshort_model l={l} w={w} nf={nf} ad={ad} as={as} pd={pd} ps={ps}
+ delvto={swx_vth*(0.008*8/l+0.992)}

.model nshort_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 1E-6 wmax = 3E-6 version = 4.5 binunit = 2
+ tnom = 30 vth0 = 0.5 lvth0 = 1e-9 k2 = -0.03 u0 = 0.03 vsat = 8E4 rsh = {swx_nrds}
+ cjs = {sw_nsd_pw_cj} kt1 = -0.3 lkt1 = 1e-9 wkt1 = -2e-9 pkt1 = 1e-16 kt2 = -0.04 ute = -1.8 ua1 = 3.7e-10
+ ub1 = -6.4e-19 uc1 = 1.6e-11 at = 1.4E5 prt = 0 xtis = 2 tpb = 1.2e-3 tcj = 7.9e-4 tcjsw = 1e-5

.model nshort_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5.5E-7 wmax = 1E-6 version = 4.5 binunit = 2
+ tnom = 30 vth0 = 0.52 k2 = -0.03 u0 = 0.031 vsat = 8E4 rsh = {swx_nrds}
+ cjs = {sw_nsd_pw_cj} kt1 = -0.31 ute = -1.8 at = 1.4E5 tvoff = 1e-3

.model nshort_model.3 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7 wmax = 5.5E-7 version = 4.5 binunit = 2
+ tnom = 30 vth0 = 0.54 k2 = -0.03 u0 = 0.032 vsat = 8E4 rsh = {swx_nrds}
+ cjs = {sw_nsd_pw_cj} kt1 = -0.32 ute = -1.8 at = 1.4E5 tpbswg = 1e-4

.model nshort_model.4 nmos
+ level = 54 lmin = 1.8E-7 lmax = 2.5E-7 wmin = 4.2E-7 wmax = 5.5E-7 version = 4.5 binunit = 2
+ tnom = 30 vth0 = 0.55 k2 = -0.03 u0 = 0.032 vsat = 8E4 rsh = {swx_nrds}
+ cjs = {sw_nsd_pw_cj} kt1 = -0.33 ute = -1.8 at = 1.4E5
.ends sky130_fd_pr__nfet_01v8
