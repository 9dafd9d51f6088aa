* steps.tcl test: a value that is no number
.param la = twonano
