* steps.tcl test values: one in plain SI, one in nH
.param la = 2.000000e-09
.param lb = 0.5n
