* sro_core, extracted by Magic
.subckt sro_core VDD VSS TANKP TANKN
X0 TANKP__label21xt1 TANKN__label22xt3 tail VSS__label13xt2 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X1 TANKN__label22xt4 TANKP__label21xt7
Rw0 VSS VSS__label13xn0 1.5
.ends sro_core
