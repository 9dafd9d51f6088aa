* ==============================================================================
* lna_model.spice    The LNA with the fitted model in place of its core
* ==============================================================================
* The ladder and load inductors take the design values of spice/ladder.spice
* and lna_top, and the fitted card lna_core_fitted comes before this file.
* VDD, VSS and PD stay unconnected, because the model holds no bias.

.subckt lna_top VDD VSS PD RFIN RFOUT

ncore  RFIN LN1 X2 VBG GATE SRC LD LR RFOUT  lna_core_fitted

* ladder
xl1    LN1  X2    inductor_q10 l={l1}
xlp    X2   VBG   inductor_q10 l={lp}
xlg    X2   GATE  inductor_q10 l={lg}
xls    SRC  0     inductor_q10 l={ls}

* shunt peaking
xll    LD   LR    inductor_q10 l={ll}

.ends lna_top
