* Stand-in model parameters for the hand-sizing tests
.param
+ m2_dw = -0.03u
+ m4_dw = -0.02u
