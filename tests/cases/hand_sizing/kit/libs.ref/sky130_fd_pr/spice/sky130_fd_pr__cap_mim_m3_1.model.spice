* Stand-in MiM subcircuit for the hand-sizing tests
.subckt  sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1
.param wc = 'w+m3_dw*1e6+tol_m3*1e6'
.param lc = 'l+m3_dw*1e6+tol_m3*1e6'
.param carea = 'camimc*(wc)*(lc)'
.param cperim = 'cpmimc*((wc)+(lc))*2'
c1 c0 c1 'carea + cperim'
.ends sky130_fd_pr__cap_mim_m3_1
