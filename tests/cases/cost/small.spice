* sro_core, extracted by Magic
.subckt sro_core VDD VSS TANKP TANKN IREF EN QUENCH CG[1] CG[0] ICRIT[4] ICRIT[3] ICRIT[2] ICRIT[1] ICRIT[0] BANK[6] BANK[5] BANK[4] BANK[3] BANK[2] BANK[1] BANK[0]
X0 TANKP__label21xt1 TANKN__label22xt3 tail__a_240_n3948t97 VSS__label13xt2 sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X1 TANKN__label22xt4 TANKP__label21xt7 tail__a_240_n3948t98 VSS__label13xt5 sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X2 sum__a_18513_n4030t124 vg__a_298_n4036t39 VDD__label12xt35 VDD__label12xt35 sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X3 net_143_335 net_144_165 VSS__label13xt246 sky130_fd_pr__res_xhigh_po_0p35 l=21.82
X4 TANKN__label22xt242 x1_bn5__a_31941_9129t608 sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X5 x2_run__a_32531_n6073t3 QUENCH__label4xt0 VSS__label13xt869 VSS__label13xt868 sky130_fd_pr__nfet_01v8
+ ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
Rw0 VSS VSS__label13xn0 1.5
Rw1 VSS__label13xn0 VSS__label13xt2 2.5
Rw2 VDD VDD__label12xn0 3.1
Rw3 VDD__label12xn0 VSS__label13xt5 1e15
Rw4 TANKP TANKP__label21xt1 0.2
Rw5 xVSS__a_1 VDDA 4
Cw0 TANKP__label21xn14 TANKN__label22xn3 1e-15
Cw1 VSS__label13xn0 VDD 2e-16
Cw2 BANK[0]__label20xn0 BANK[1]__label19xn0 2.40525e-17
.ends sro_core
