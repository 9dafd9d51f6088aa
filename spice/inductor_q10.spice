* ==============================================================================
* inductor_q10.spice    Lumped inductor, Q of 10 at 6.5 GHz
* ==============================================================================
* The series resistance is fixed at 2 pi 6.5 GHz L / 10, so Q follows frequency
* (4.8 at 3.1 GHz, 16 at 10.6 GHz) and the resistance is noisy at the circuit
* temperature.

.subckt inductor_q10 PLUS MINUS l=1n
L1 PLUS MID {l}
R1 MID MINUS {2 * 3.14159265358979 * 6.5e9 * l / 10}
.ends inductor_q10
