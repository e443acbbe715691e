* sro_core, extracted by Magic
.subckt sro_core VDD VSS TANKP TANKN
X0 TANKP__label21xt1 TANKN__label22xt3 tail VSS__label13xt2 nokit__nfet_01v8_lvt w=4 l=0.15
.ends sro_core
