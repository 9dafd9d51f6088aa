* ==============================================================================
* stand_in.spice    50 ohm in place of the tests' core
* ==============================================================================

.subckt lna_core A B
r1     A B  50
.ends lna_core
