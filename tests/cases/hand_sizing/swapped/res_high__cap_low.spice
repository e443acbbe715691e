* Stand-in corner file for the hand-sizing tests
.param
+ tol_m2 = 0.0
+ tol_m3 = 0.04u
+ tol_m4 = 0.0
.param
+ rm3=0.05
.include "../sky130_fd_pr__model__r+c.model.spice"
