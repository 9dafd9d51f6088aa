* ==============================================================================
* lna_core.spice    Core that the tests' stand-in replaces
* ==============================================================================
* 150 ohm, so a run that loads this core reads 0.25 V, not 0.5 V.

.include values.spice

.subckt lna_core A B
r1     A B  150
.ends lna_core
