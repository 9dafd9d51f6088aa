* ==============================================================================
* model_broken.spice    Core whose device has no model
* ==============================================================================

.subckt lna_core VDD VSS PD RFIN RFOUT LN1 X2 VBG GATE SRC LD LR
X0 LD GATE SRC VSS nokit_nmos w=2u l=0.13u
.ends lna_core
