* ==============================================================================
* lna_core.spice    Drawn core of the UWB low-noise amplifier
* ==============================================================================
* Inductor terminals land on pads of their own (LN1, X2 three times, VBG, GATE,
* SRC, LD, LR). A MIM's bottom plate (its second terminal) faces the substrate,
* so C1 puts it on RFIN, away from the ladder's inner node.

.include ladder.spice

* ------------------------------------------------------------------------------
* MIM sides from the ladder capacitances
* ------------------------------------------------------------------------------
* cap_cmim gives 1.5 fF/um2 and 40 aF/um of edge, so the side solves
* 1.5 s^2 + 0.16 s = C in fF.

.param c1_side = {(sqrt(0.0256 + 6 * c1 * 1e15) - 0.16) / 3 * 1e-6}
.param cp_side = {(sqrt(0.0256 + 6 * cp * 1e15) - 0.16) / 3 * 1e-6}

.subckt lna_core VDD VSS PD RFIN RFOUT LN1 X2 VBG GATE SRC LD LR

* blocks
xcas   GATE SRC VCAS LD LR VDD VSS     lna_cascode
xfol   LD NTAIL RFOUT VDD VSS          lna_follower
xbias  VDD VSS PD VBG VCAS NTAIL       lna_bias

* ladder capacitors
xc1    LN1 RFIN cap_cmim w={c1_side} l={c1_side} m=1
xcp    X2 VSS   cap_cmim w={cp_side} l={cp_side} m=1

.ends lna_core
