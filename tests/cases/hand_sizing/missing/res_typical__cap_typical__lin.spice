* Stand-in corner file for the hand-sizing tests
.param
+ camimc=  2.0e-15  ; Units: farad/micrometer^2
+ cvpp_cor = 1.00
