.. ============================================================================
.. design_notes.rst    Design failures met, with cause and fix
.. ============================================================================

=============
Design notes
=============

Each note gives a failure seen in simulation, its cause and the fix. The runs
are at the typical corner on the schematic unless a note says otherwise.

1. Input match with M1 sized from Cgs alone
===========================================

M1 was first sized to 360 um (180 fingers of 2 um), where its Cgg at 9 mA is
0.50 pF, close to the ladder's C3 of 0.531 pF. With the gate wiring and pad
(30 fF), the Miller capacitance of Cgd and Ls of 0.28 nH, S11 rose to -5.4 dB
at 3.7 GHz. A run that drives the gate through a DC block, with the ladder
removed, showed an effective gate capacitance of 0.645 pF and a real part of
only 23 ohm at 3 GHz, rising to 31 ohm at 8.5 GHz.

Fix: M1 is 320 um (160 fingers) and Ls is 0.35 nH, so the gate impedance
sits closer to the third resonator of the ladder. S11 is -6.2 dB at its worst
(3.9 GHz).

2. Load capacitance above its budget
====================================

The plan budgets 180 fF at LD. The first cut carries about 230 fF there (a
current driven into LD with LL replaced by its resistance), made of M2's drain
junction and Cgd, the follower's input through Cc, and 40 fF of estimated
wiring and pads at LD and LR. S21 at 10.6 GHz is then 7.0 dB at the typical
corner. M2 was cut from 180 um to 140 um and MF from 120 um to 90 um, which
raised S21 at 10.6 GHz from 5.6 dB to 7.0 dB. Wider follower devices load LD
more than they add gain.

This is not closed. The row s21_band stands in the pending list with its
figure.

3. M1 close to the linear region
================================

With VCAS at 0.95 V and M2 at 140 um, M1's drain sits near 0.2 V and M1 is at
the edge of saturation, so raising its current lowered the gain. A VCAS of
1.0 to 1.05 V puts M1's drain near 0.3 V and raises S21 at 3.1 GHz by about
1 dB, at the cost of headroom at LD at 1.08 V.

4. Noise vectors with spaces in their names
===========================================

ngspice names the noise parts of the kit's rppd (an OSDI r3_cmc device) with
spaces, for example ``onoise_n.xdut.xcore.xcas.xrl.nr1_body 1/f noise``, and
``wrdata all`` writes those names as they are. The noise post-processing read
more header words than data columns and stopped. The reader now joins a word
that holds none of ``_ . ( #`` to the name before it, and a test covers it.

5. Transient time step
======================

The tran bench limits the step to 10 ps over the whole run, which took 18 s.
Leaving the step to ngspice's error control took 31 s, because the 6.5 GHz
tone forces short steps with more rejected ones.
