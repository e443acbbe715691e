* Test input for the hand-sizing script: a nominal I_crit of 150 uA.
.param icrit_nominal_ua = 150
