* ==============================================================================
* lna_top.spice    UWB low-noise amplifier with its lumped inductors
* ==============================================================================

.include inductor_q10.spice
.include lna_core.spice

.param ll = 2.55n

.subckt lna_top VDD VSS PD RFIN RFOUT

xcore  VDD VSS PD RFIN RFOUT LN1 X2 VBG GATE SRC LD LR  lna_core

* ladder
xl1    LN1  X2    inductor_q10 l={l1}
xlp    X2   VBG   inductor_q10 l={lp}
xlg    X2   GATE  inductor_q10 l={lg}
xls    SRC  VSS   inductor_q10 l={ls}

* shunt peaking
xll    LD   LR    inductor_q10 l={ll}

.ends lna_top
