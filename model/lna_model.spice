* ==============================================================================
* lna_model.spice    Fitted model standing in for the LNA core
* ==============================================================================
* The model bench writes the card lna_core_fitted for each corner. VDD, VSS
* and PD stay open, because the model holds no bias. Its currents return to
* ground, so VSS must be ground in the deck.

.subckt lna_core VDD VSS PD RFIN RFOUT LN1 X2 VBG GATE SRC LD LR
ncore  RFIN LN1 X2 VBG GATE SRC LD LR RFOUT  lna_core_fitted
.ends lna_core
