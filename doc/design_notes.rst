.. ============================================================================
.. design_notes.rst    Design failures met, with cause and fix
.. ============================================================================

=============
Design notes
=============

Each note gives a failure seen in simulation, its cause and the fix. Figures
are from the schematic. A note names ``signoff run`` where the figure comes
from a whole run of ``signoff/lna.toml``, and ``signoff sim`` where it comes
from one bench at the corners given.

1. Input match with M1 sized from Cgs alone
===========================================

M1 was first sized to 360 um (180 fingers of 2 um), where its Cgg at 9 mA is
0.50 pF, close to the first ladder's C3 of 0.531 pF. With the gate wiring and
pad (30 fF), the Miller capacitance of Cgd and Ls of 0.28 nH, S11 rose to
-5.4 dB at 3.7 GHz (``signoff sim``, sp at tt). A run that drives the gate
through a DC block, with the ladder removed, showed an effective gate
capacitance of 0.645 pF and a real part of only 23 ohm at 3 GHz, rising to
31 ohm at 8.5 GHz.

Fix: M1 is 320 um (160 fingers). Ls and the ladder were set again in note 6.

2. Load capacitance above its budget
====================================

The plan budgets 180 fF at LD. The first cut carried about 230 fF there (a
current driven into LD with LL replaced by its resistance), made of M2's drain
junction and Cgd, the follower's input through Cc, and 40 fF of estimated
wiring and pads at LD and LR. S21 at 10.6 GHz was then 6.8 dB at tt and 4.4
dB at ss_hot (``signoff run``). M2 at 140 um was the largest single part
(about 98 fF). Fix in note 6.

3. M1 close to the linear region
================================

With VCAS at 0.95 V and M2 at 140 um, M1's drain sat near 0.2 V at tt and
M1 was at the edge of saturation, so raising its current lowered the gain. A
higher VCAS put M1's drain near 0.3 V and raised S21 at 3.1 GHz by about
1 dB. VCAS is now 1.14 V at tt (M1's drain 0.33 V). At 1.08 V the PMOS
source feeding the VCAS stack runs out of headroom, so VCAS cannot follow M2's
larger gate-source voltage at ss_cold, where M1's drain is 0.189 V against
the design's own floor of 0.2 V (row m1_drain, pending). M1's saturation
voltage is about 0.1 V there.

4. Noise vectors with spaces in their names
===========================================

ngspice names the noise parts of the kit's rppd (an OSDI r3_cmc device) with
spaces, for example ``onoise_n.xdut.xcore.xcas.xrl.nr1_body 1/f noise``, and
``wrdata all`` writes those names as they are. The noise post-processing read
more header words than data columns and stopped. The reader now joins a word
that holds none of ``_ . ( #`` to the name before it, and the test case
``noise_spaced_names`` covers it.

5. Bias noise through the follower's tail
=========================================

With NTAIL wired straight to the gate of MT, the noise of the bias cell's
tail mirror (MPTAIL and MTAIL) reached the output through MT. Their shares of
F - 1 at 3.1 GHz were 0.39 and 0.17, and NF at tt was 5.52 dB (``signoff
sim``, noise at tt). A 5 kohm rppd and a 1.9 pF MIM at MT's gate filter it.
NF at tt fell to 4.77 dB.

6. S21, first attempt: load capacitance and follower
====================================================

The first recorded attempt on row s21_band worked on the signal path at the
same power. M2 went from 140 um to 110 um, MF from 90 um to 70 um in 5 um
fingers at 3.25 mA (tail MT 40 um in 20 fingers, fed 1:20 from MTAIL), Cc
from 1.9 pF to 2.9 pF, and LL from 1.8 nH to 2.1 nH. The ladder was
synthesised over 3.0 to 11.0 GHz with 0.1 dB ripple and Ls of 0.30 nH, which
matched better than the 2.8 to 11.0 GHz, 0.5 dB ladder with this M1 (S11
-7.26 dB at ff_cold, the corner of review finding R1). The replica was halved
to 4 fingers (225 uA) to fund the follower, and the VCAS source doubled. Runs
that did not help (``signoff sim``, sp at tt and ss_hot): a narrower M2 alone
(lower M1 drain), a wider MF (loads LD), a longer LL with the 140 um M2
(peaks too low), other design bands and ripples (S11 above -6 dB at ss_hot or
ff_cold).

Result (``signoff run``): least S21 9.14 dB at tt, 6.40 dB at ss_hot,
6.83 dB at ss_cold, 9.51 dB at ff_cold. NF 4.26 dB at tt, 5.20 dB at ss_hot.
Power 14.54 mW at tt, 13.91 to 14.90 mW over the ten mismatch samples.

7. S21, second attempt: a reference that tracks M1
==================================================

The beta multiplier, with both NMOS at L = 2 um, gave a current that follows
1/(mu Cox R^2). At ss_cold the cascode current fell to 5.3 mA (60% of tt,
``signoff run``),
because mobility rises at cold and the wcs rppd is 10% high, while M1 at
L = 0.13 um gains little gm from the higher mobility. The reference was
changed to a threshold difference: MREF1 became a short device like M1
(2 x 2u/0.13u) and MREF4 stayed long (16 x 2u/2u), so the voltage across
RREF (3.6 kohm) is the difference of their gate-source voltages, about
0.18 V, and rises with M1's threshold at ss and at cold. The PMOS mirrors went
to L = 0.5 um so that MREF4 stays saturated at 1.08 V, and the tail mirror to
30 fingers (3.75 mA in MT), because tail current bought more gain than
cascode current. Short-channel beta multipliers (both NMOS at 0.13 um or
0.5 um) spread worse over the corners (``signoff sim``, sp and power at the
four corners), and a gate-source-over-R reference did not fit in 1.08 V
(development runs of the bias cell in a plain ngspice deck, outside signoff).

Result (``signoff sim``, sp and power at the four corners): least S21
9.35 dB at tt, 6.74 dB at ss_hot, 8.46 dB at ss_cold, 10.87 dB at ff_cold.
The cascode current is 8.65, 7.36, 7.91 and 10.34 mA.

8. S21, third attempt: the load at ss_hot
=========================================

At ss_hot the two band edges trade against each other. RL from 41 ohm to
34 ohm with LL from 2.1 nH to 2.3 nH gave the best balance, 7.23 dB at
3.1 GHz and 6.91 dB at 10.6 GHz. Other settings moved the two edges in
opposite directions with a sum near 14 dB (``signoff sim``, sp at tt and
ss_hot, least S21 at ss_hot given): RL 34 ohm with LL 2.1 or 2.2 nH
(6.66 and 6.59 dB least), RL 30 ohm with LL 2.2 nH (6.68 dB), M2 at 100 um
(6.61 dB), MF at 60 or 90 um (6.59 and 6.27 dB). A wider M2 lifts M1's drain
but costs about 0.4 dB at 10.6 GHz for each 10 um (120 um: 6.55 dB, 130 um:
6.16 dB).

Result (``signoff run``): least S21 9.50 dB at tt, 6.91 dB at ss_hot,
8.59 dB at ss_cold, 11.05 dB at ff_cold, all at 10.6 GHz. Row s21_band stays
in the pending list with this figure.

9. Replica current low by the resistance of Ls
==============================================

The replica of M1 first had its source at VSS while M1's source sees the
series resistance of Ls (1.2 to 1.4 ohm). M1 then ran 11% below the replica's
scaled current in a development run of the bias cell with M1 and M2 in a
plain ngspice deck, outside signoff (7.99 mA against 8.97 mA). RDEG in the
replica's source copies that resistance scaled by the replica ratio (49 ohm
for 1.23 ohm times 40).

10. Start-up removed at tt and ss_hot
=====================================

With the start-up device removed, leakage alone starts the reference within
the 100 us ramp at tt, ss_hot and ff_cold, so the planted fault is caught
only at ss_cold (error 99.9999%). In the power bench, whose supply rises in
1 us, the reference stays off at tt, ss_cold and ff_cold and the bench
withholds power_mw. It starts at ss_hot (``signoff sim``, power at the four
corners on a patched copy). With the start-up held on, the kick current
shifts the PMOS mirror, the cascode carries 18.7 mA and the power is
32.6 mW at tt, so the power row fails as well.

11. Transient time
==================

With the whole bias cell in place, the tran bench took 2 minutes a corner
with its step held to 10 ps from power-up to the end of the tone, and 2.6
minutes with no step limit, where the error control chose shorter steps
still. The step limit is now 100 ps, which the power-up needs, and during the
tone the error control keeps the step near 4 ps by itself. The gain is read
over 2.05 to 2.1 us (325 periods). The run takes 20 s of analysis time a
corner, and the gain moved by 0.006 dB (``signoff sim``, tran at tt and
ss_hot).

12. MIM bottom plates in the wire loads
=======================================

cap_cmim models the MIM alone. Its Metal5 bottom plate adds 7.136 aF/um2
and 27.53 aF/um of edge to the substrate, about 19 fF for Cc (44 um) on the
follower's gate and 32 fF for Cout (60 um) on the follower's source. With
the plates of C1, Cc and Cout added to the wire loads, and the plates of the
bypass and shunt MIMs put on VSS (CPGATE's on VDD), the first circuit lost
1.4 to 1.5 dB at 10.6 GHz (``signoff sim``, sp, noise and power at the four
corners): least S21 8.07 dB at tt, 5.38 dB at ss_hot, 7.04 dB at ss_cold and
10.13 dB at ff_cold, all at 10.6 GHz. NF, S11 and S22 moved by 0.1 dB or
less. The wire loads now live in ``spice/wire_loads_estimated.spice``,
which only the undrawn schematic includes.

13. S21, fourth attempt: a change of design
===========================================

Three retunes of the first circuit had failed (notes 6 to 8), so the design
was changed where M1, the follower and LD had lost gain at ss_hot:

* VCAS is tied to VDD through the power-down switch MPCAS. MCAS and RCAS
  are gone. M1's drain rose by 40 mV at ss_hot and ss_cold.
* The current is split 7.0 mA in the cascode and 5 mA in the follower (8.7
  and 3.75 mA before). M2 is 90 um, RL 30 um wide (about 45 ohm), LL
  2.3 nH and Ls 0.28 nH, with the ladder synthesised again.
* Cc is 1.4 pF with its bottom plate on the follower's gate (10 fF), and
  MF 70 um in 10 um fingers.
* The follower's tail comes from a loop of its own, a weak-inversion beta
  multiplier (MFREF1 and MFREF8, K = 8, RFREF 5.2 kohm) whose current is
  PTAT over R. MPINJ feeds it about 1 uA from the main loop, so it cannot
  rest at zero current. The main reference followed M1's threshold and gave
  the follower 20% less current at ss_hot than at tt.
* Pads are estimated at 5 fF each (a 20 um TopMetal2 pad extracts to 4.9 fF)
  and LD's wiring at 10 fF.

The steps, each run with ``signoff sim`` (sp and power at the four corners,
schematic with the plates), are given below as least S21 at ss_hot and S22
at ff_cold, the two figures that traded against each other.

.. list-table::
   :header-rows: 1

   * - Step
     - S21 at ss_hot (dB)
     - S22 at ff_cold (dB)
   * - VCAS = VDD, split, M2 80 um, MF 85 um, tail from the main reference
     - 7.75
     - -6.75
   * - tail from the PTAT loop, RL 39 um wide
     - 7.91
     - -7.74
   * - RL 30 um wide
     - 8.02
     - -8.08
   * - LL 2.3 nH
     - 8.16
     - -8.09
   * - MF 70 um in 7 fingers
     - 8.12
     - -8.71
   * - M2 90 um, tail mirror 84 um at L 1 um (kept, retuned in notes 14 and 15)
     - 8.10
     - -8.41

M2 at 80 um left M1's drain at 0.201 V at ss_cold, so it went to 90 um.
Two trials failed: a beta multiplier at L 0.13 um for the follower (its gm
fell 24% at ss_hot, because the threshold shift dominates at that length,
``ngspice`` deck of the loop with MF alone), and the tail MT at L 0.5 um
(S22 -7.40 dB at ff_hot_hv, from the larger drain junction at the output).

Result (``signoff run``, schematic with estimates): least S21 10.13 dB at
tt, 8.10 dB at ss_hot, 8.98 dB at ss_cold and 11.13 dB at ff_cold. NF is
4.96 dB at worst (ss_hot), S11 -6.82 dB, S22 -8.41 dB (ff_cold), power
14.52 mW at tt. M1's drain is 0.218 V at ss_cold. Every transistor row is
met at the four corners, with 0.1 dB of margin on S21.

14. Crossings and the follower's window
=======================================

The first crossing run (``make crossings``, schematic with estimates) missed
four rows: S21 7.74 dB at ss with bcs passives at 85 C, S22 -7.56 dB and
-7.83 dB at ff, 85 C with bcs passives at 1.32 V and 1.08 V, and M1's drain
0.195 V at ss with bcs passives at -40 C, where the threshold-difference
reference gave the cascode 7.6 mA.

To find what the follower's bias can do, its tail diode was fed from an
ideal source swept from 60 to 120 uA (3.2 to 6.5 mA in MT) at ten corners
(``signoff sim``, sp, on a copy with the tail mirror removed). S21 of 8 dB
at ss_hot needs 83 uA or more, and at ff, 1.08 V, 85 C with wcs passives
95 uA or more. S22 of -8 dB at ff_cold allows 91 uA at most, and at ff,
85 C with bcs passives about 117 uA. At ss with bcs passives at 85 C no
current reaches 8 dB (7.74 dB at best, at 110 uA), because RL is 10% low
there. A current that rises about 10% from -40 to 85 C and does not follow
the resistor corner would fit every other crossing; every reference on this
chip is a voltage over an rppd, whose 10% spread moves the current the wrong
way at both fast and slow corners. A PTAT loop over rppd, as built, gives
1.4 times its tt current at ff, 85 C with bcs passives.

Two trials on the S22 side failed, both with the tail 10% up: a 5 ohm rppd (40 um wide, 0.8 um
long) in series with the output met S22 everywhere but cost 0.6 dB of S21 at
every corner (7.46 dB at ss_hot), and a 10 ohm one cost 1.3 dB. On the cascode side, a third of the
replica's current now comes from the PTAT loop (MPREPF), so the cascode
carries more when hot and less when cold. That brought M1's drain to 0.209 V
at the cold crossing, met, and left S21 at ss_hot at 8.11 dB. Half from the
PTAT loop gave M1 more current at ff, 85 C with wcs passives, where M2 then
nears triode and S21 fell to 7.83 dB.

Result (``make crossings``, doc/records/crossings.md): S21 7.77 dB at ss
with bcs passives at 85 C and 7.97 dB at ff, 1.08 V, 85 C with wcs passives,
S22 -7.57 dB and -7.84 dB at ff, 85 C with bcs passives. These stand in
``signoff/pending``. M1's drain and LD are met at every crossing (0.209 V and
0.698 V at least).

15. The drawn core against its estimate
=======================================

The first extraction of the drawn core (``signoff run``, extracted) gave a
least S21 of 7.99 dB at ss_hot (8.13 dB at 3.1 GHz) and 9.80 dB at tt,
against 8.11 dB and 10.12 dB on the schematic with estimated loads. The
extraction puts 94 fF on D1 (5 fF estimated), of which 61 fF couples to SRC
through the source strap over M1's drain strips, 29 fF on LD, 50 fF on GATE
(25 fF estimated) and 48 fF on RFOUT. Added one at a time to the estimate
(``signoff sim``, sp at ss_hot, schematic), 60 fF from SRC to D1 cost only
0.06 dB at 10.6 GHz, 25 fF more on GATE 0.05 dB, and 30 fF from D1 to VSS
0.23 dB. The rest comes from the devices: the extracted M1 and M2 are
simulated finger by finger, with up to 20% more gate capacitance than the
multi-finger models of the schematic.

The core was therefore retuned on the extracted netlist (``signoff sim``,
sp at ss_hot, each size change drawn again by ``make layout``). Least S21
at ss_hot:

.. list-table::
   :header-rows: 1

   * - M1 (um)
     - M2 (um)
     - RL width (um)
     - LL (nH)
     - S21 at ss_hot (dB)
   * - 320
     - 90
     - 30
     - 2.3
     - 7.99
   * - 320
     - 84
     - 30
     - 2.3
     - 7.94
   * - 310
     - 90
     - 30
     - 2.3
     - 8.05
   * - 310
     - 84
     - 28
     - 2.3
     - 8.10
   * - 310
     - 80
     - 30
     - 2.55
     - 8.21
   * - 310
     - 84
     - 30
     - 2.45
     - 8.16

M1 at 300 um failed to draw (the LR pad then met VSS), and M2 at 80 um left
M1's drain at 0.198 V at ss with bcs passives at -40 C, so the last line is
the design. Result (``signoff run``, extracted): least S21 9.98 dB at tt,
8.16 dB at ss_hot, 9.08 dB at ss_cold, 10.90 dB at ff_cold.

16. Benches on the extracted core
=================================

The first sign-off run on the extracted core gave no figure from the power
and startup benches: Magic's flat netlist names an inner net x1/n as x1_n,
so ``v(xdut.xcore.xcas.d1)`` did not exist and the ``.ic`` lines of the
forced start-up named nodes that were not there. The benches now probe
``xcas_d1``, ``xfol_fs`` and ``xbias_*``, and ``scripts/flatten.tcl``
inlines the leaves into the core's schematic under the same names, so the
schematic and the extraction answer the same probes.

The planted start-up faults first removed a device from the schematic only,
which the extracted core never saw. Removing MKICK from the layout script as
well broke its channel routing, so that slip became MKICK's gate wired to PD
instead of KICKGATE, in schematic and layout alike. The startup row catches
it at ss_cold (99.9997%).

17. First drawing of the core
=============================

Three faults of the first drawing, each seen in ``signoff run
signoff/lna_core.toml`` or in a scratch extraction while the core was drawn:

* LD first extracted to 48 fF, from a route between M2's drain, Cc and a
  pad placed apart. The LD pad now sits on Cc's top plate through TopVia2,
  beside a single M2, and LD extracts to 28 fF. S21 at ss_hot at 10.6 GHz
  rose from 6.78 dB to 7.99 dB on that first extraction.
* Mirror dummies with only source and drain tied were counted as devices by
  LVS. Each dummy now has gate, source and drain on VDD, which LVS drops.
* Magic's MIM generator caps a side at 30 um without a warning, so the
  62 um CFILT squares came out small. The script passes ``wmax 0 lmax 0``;
  DRC is clean at 62 um.

18. The model's intermodulation at LD
=====================================

The first model held only the core's pins and the follower's two inner nets
in its block runs. M1's drain current reached LD through a fitted pole,
behind a fitted gate resistance of 5.2 ohm, and the weak nonlinearity was
M1's and the follower's DC transfer. Its S21 was within 0.24 dB of the
transistors at tt, but its IIP3 was -6.2 dBm, where ``make linearity`` gives
-9.22 dBm on the extracted core at tt at -35 dBm a tone. A two-tone run of
the extracted core that also saved LD, started from the operating point,
made once and not kept, put the third-order products at LD 18 dB apart:
-54.7 dBc on the transistors and -72.4 dBc on the model. The input was not
the cause, because the model's gate charge, fitted from the gate capacitance
at five bias points, moved IIP3 by only 0.6 dB.

The products come from M2. LD swings 55 mV a tone, and M2's current depends
on its drain voltage with a third-order coefficient of 8.4 mA/V3 when D1 is
held. A fitted pole hides D1, so the model had no place for that term.

Fix: the block runs hold D1 as well. M1's channel runs into D1 and M2's out
of it, each with the cubic of a DC sweep at that node, M2's in both D1 and
LD, and D1's capacitance against M2's transconductance gives the pole. The
gate resistance falls to 0.26 ohm. ``signoff run signoff/lna.toml`` then
gave an S21 error of 0.10 to 0.12 dB at tt, ss_hot, ss_cold and ff_cold, and
an IIP3 of -8.95 dBm at tt, 0.27 dB above the transistors.

19. Transient gain read before the bias settled
===============================================

The tran bench read its 6.5 GHz gain from 2.05 to 2.1 us, 0.85 us after PD
falls. ``make settling`` (doc/records/settling.md) shows the cascode current
needs 0.88 to 1.51 us after PD falls to come within 1% of its final value,
the longest at ss_hot, so the row gain_corners was judged on a bias still
rising. It still passed (10.81 dB at ss_hot, against 8 dB), but the figure
was low.

Fix: the tone starts at 3 us and the gain is read from 3.05 to 3.1 us, 1.85 us
after PD falls, and the settling row of ``sweeps/settling.toml`` holds every
corner's settling under that. ``signoff sim signoff/lna.toml tran --corner
ss_hot,tt --samples 0`` then read 11.70 dB at ss_hot and 13.77 dB at tt. The
longer power-up raised the transient's CPU time at tt from 316 s to 406 s,
and a step limit of 1 ns in place of 100 ps brought it to 260 s with the same
13.77 dB.

20. Inductor tolerance
======================

``make inductor-sweep`` (doc/records/inductor_sweep.md, extracted layout)
moved each inductor alone to 0.9, 0.95, 1.05 and 1.1 times its value. S21 at
ss_hot fell below 8 dB with LL at 0.95 and 1.05 times (7.94 and 7.97 dB),
L1 at 1.1 times (7.95 dB), Lp at 0.9 times (7.92 dB) and Ls at 1.1 times
(7.97 dB). The cause is the margin of S21 at ss_hot, 0.16 dB at the design
values, and LL's peaking has a sharp optimum there. No fix was found: the
tolerances (5%, 10% for Lg, under 5% for LL) are in the datasheet and the
miss stands in the pending list.

21. Shared diffusion of M1 and M2
=================================

A shared diffusion was expected to halve the junctions at D1. It cannot with
the kit's devices. magic::gencell contacts every strip, and with contacted
strips the number of D1 strips is half the fingers of M1 plus half those of
M2 whatever their order, so sharing moves junction area but removes none.
Only an uncontacted D1 between the two gates (a dual-gate device) is
smaller, and that needs M2 as wide as M1, which would put 310 um of M2's
gate-drain overlap and junction on LD instead of 84 um. The nearest drawable
form gives every finger of M1 a D1 strip of its own against a narrow M2
finger (a notched diffusion).

Each form was measured by editing the extracted ss_hot deck of the earlier
core (``signoff sim signoff/lna.toml sp --corner ss_hot --samples 0``, a
copy run by hand, made once and not kept). S21 at 3.1 / 10.6 GHz was 8.22 /
8.16 dB as drawn. M2 as 78 fingers of 1.08 um gave 8.06 / 8.10 dB, doubling
M1's D1 junction 8.16 / 7.85 dB, and the notched form with all of D1's wiring
gone 8.09 / 8.24 dB. Removing D1's wiring alone gave 8.33 / 8.73 dB, and
the 14.3 fF from D1 to LD alone 8.17 / 8.51 dB. The junctions stay as they
were, and the wiring is cut instead (note 22). M1 and M2 are still two
devices, and the item stays in the pending list.

22. The cascode drawn again
===========================

The first redraw put M2's gate bar under the device, contacted by a Metal2
VCAS line between the LD strips, and gathered LD on a Metal1 bar below.
D1 to LD fell from 14.3 to 4.6 fF, but LD gained 2.6 fF to VSS and 1.9 fF
to VCAS, and S21 at 10.6 GHz at ss_hot went from 8.16 to 8.13 dB
(``signoff sim signoff/lna.toml sp --corner ss_hot``, extracted). The bar
now runs above M2, contacted above the LD strips, with D1 rising over it on
Metal2 and LD falling on Metal1 to a Metal4 bus, and the strips carry
contacts on a fifth of their length. LD then extracts to 16.9 fF (27.8 fF
before), D1 to LD to 3.4 fF, and S21 at 10.6 GHz at ss_hot reads 8.56 dB
with the earlier ladder and LL. A trial that gathered LD on a Metal2 track
over the lower half of M2 raised D1 to LD to 6.7 fF and was dropped.

Three shorts were met on the way, each caught by ``signoff run
signoff/lna_core.toml --only drc,lvs,pex``: the VSS pad's via stack landed
on the Metal5 trunks of VDD, VCAS and NTAIL; the bias MIM CVCAS dropped its
VSS pin through C1's bottom plate (RFIN), and now sits beside CCAS; and with
MT at 48 fingers the CT MIM reached into COUT, which is now placed clear of
both.

On the follower's side, the gate of MF is reached by one via stack in the
middle of its gate bar instead of one along it, and the Metal5 from Cc's
plate is narrower: FG to VDD fell from 1.91 to 1.44 fF and FG to VSS from
13.05 to 12.80 fF, and S21 at ss_hot rose from 8.49 to 8.55 dB. RB is
0.5 x 20 um (1 x 40 um before), which leaves about a third of its body on
FG.

23. S21 margin, first attempt
=============================

With LD and FG lighter, the gain at 10.6 GHz could be traded for the gain at
3.1 GHz. The ladder is synthesised over 2.8 to 11.0 GHz (3.0 to 11.0 GHz
before) with Ls of 0.26 nH (0.28 nH), and LL is 2.55 nH (2.45 nH). The
lower band edge lifts S21, S11 and NF at 3.1 GHz where the bcs MIMs shift
the ladder up, and the smaller Ls raises Gm at the cost of S11. MT is 48
fingers (54 before), so the follower's gm at ff, 85 C no longer pulls S22
above -8 dB. RDEG follows Ls (46 ohm). The choice came from edits of the
extracted decks at eleven corners (ladder band and ripple, Ls, LL, RL, Cc,
MF, M2, MT and the replica's width), made once and not kept. Levers that
did not pay there: a narrower MF or Cc, more cascode current (the replica at
three fingers), a bias whose current follows RL (S21 at 3.1 GHz at ss with
bcs passives fell with more current, because M1 runs out of drain voltage
there), a current fed into D1 from VDD, and a longer MT.

Results (``signoff run signoff/lna.toml``, extracted layout; crossings from
``make crossings``, doc/records/crossings.md): least S21 10.35 dB at tt,
8.55 dB at ss_hot, 9.35 dB at ss_cold, 11.40 dB at ff_cold and 8.25 dB at
ss with bcs passives at 85 C, which is now a corner of signoff/lna.toml;
8.40 dB at worst over the other crossings (ss at 85 C with the resistor and
capacitor corners apart). S22 is -8.07 dB at worst (ff, 1.32 V, 85 C), NF
4.93 dB at worst (ss_rwcs_cbcs_hot), S11 -6.10 dB at worst (ss_bcs_hot),
and the supply power 13.54 mW at tt. ``make mismatch`` gives 8.34 to
8.69 dB over 20 samples at ss_hot, and ``make inductor-sweep`` 8.27 dB at
worst at ss_hot with any one inductor at 0.95 or 1.05 times its value. M1's
drain is 0.206 V at worst (ss with bcs passives at -40 C).

24. S11 and S22 margin, first attempt
=====================================

S11 was worst at 4.1 to 4.2 GHz at every corner (-6.10 dB at ss_bcs_hot)
and S22 at 3.1 GHz (-8.07 dB at ff, 1.32 V, 85 C, and -7.95 dB in one of 20
mismatch samples at ff, 1.08 V, 85 C). Both were measured by edits of the
extracted decks of the earlier core at the six corners and fourteen
crossings (``signoff sim signoff/lna.toml sp --corner NAME --samples 0``,
copies run by hand, made once and not kept).

The ladder was synthesised for a gate of 0.82 pF behind 50 ohm, but the
gate seen through the degenerated M1 is about 0.62 pF with 19 to 24 ohm of
real part between 3 and 7 GHz. This was read from a deck with the ladder
removed and the gate driven through a DC block. The gate loop (Lg + Ls,
1.0 nH) therefore resonated near 6.4 GHz instead of the ladder's centre of
5.55 GHz. ``scripts/ladder.tcl`` now takes the gate's capacitance
(``-cgate``) and sizes the gate loop to resonate it at the centre. With
0.62 pF and Ls of 0.26 nH, Lg is 1.07 nH (0.74 nH before).

The table gives the trials at ss_bcs_hot (S11) and ss_hot (S21), Ls of
0.26 nH and LL of 2.55 nH.

.. list-table::
   :header-rows: 1

   * - Ladder
     - Lg (nH)
     - S11 at ss_bcs_hot (dB)
     - S21 at ss_hot (dB)
   * - 0.1 dB ripple
     - 0.85 / 0.95 / 1.07 / 1.15 / 1.25
     - -6.29 / -6.45 / -6.63 / -6.75 / -6.87
     - 8.63 / 8.71 / 8.62 / 8.48 / 8.23
   * - 0.05 dB ripple
     - 1.07
     - -7.00
     - 8.60
   * - 0.02 dB ripple
     - 1.07
     - -7.24 (worst of all 20)
     - 8.62 (worst of all 20)

A ripple of 0.3 dB (-5.60 dB), a wider design band (2.6 to 11.0 GHz,
-5.88 dB) and a larger Ls (0.30 nH, S21 7.93 dB) were worse. Ripples of
0.01 and 0.04 dB, bands of 2.7 to 11.0, 3.0 to 11.0 and 2.8 to 11.5 GHz and
a grid of Ls from 0.24 to 0.30 nH and LL from 2.45 to 2.65 nH gave no better
balance than 0.02 dB, 2.8 to 11.0 GHz, 0.26 nH and 2.55 nH. The flatter
ladder also lowered the worst NF over the twenty conditions from 4.93 to
4.59 dB. Halving the D1-to-SRC coupling (61 to 30 fF) gave S21 0.04 dB and
cost S11 0.08 dB, so it was not pursued.

S22 follows the follower's current. Over 20 samples (seed 11) at ff,
1.08 V, 85 C it went from -8.75 dB at 5.57 mA to -7.95 dB at 6.30 mA, and
the real part of the output impedance is 23 to 28 ohm. The spread came
from the one-finger tail reference MTAIL against MT's 48 fingers. MTAIL now
has two fingers and MPTAIL, which feeds it, twice its width, so the tail
current is the same and its spread falls. With this and the larger COUT,
20 samples there (``make mismatch``) gave -9.40 to -8.91 dB. COUT grew
from 60 to 75 um, the largest single MIM, which lowers its reactance at
3.1 GHz from 9.5 to 6 ohm. A follower current 9% lower
(MTAIL 2.2 um) gave S22 -8.55 dB but cost 0.17 dB of S21, and four
MTAIL fingers gave S22 -8.87 dB with the same S21 but four times the
reference current, so two were kept.

25. M1's drain headroom
=======================

M1's drain (D1) sits one gate-source voltage of M2 below VCAS, and VCAS is
already tied to VDD. At ss with bcs passives at -40 C, D1 is 0.205 V. A
wider M2 lowers its gate-source voltage. With M2's fingers 1.2 times as
wide, D1 rose to 0.231 V and S21 at ss_hot fell to 8.07 dB. With 1.4 times,
D1 was 0.251 V and S21 7.53 dB, because M2's drain capacitance loads LD at
10.6 GHz (edits of the extracted decks, made once and not kept). A drain
of 0.25 V at every corner can therefore not be had without missing the
specification's S21 limit, and the design's own row m1_drain holds 0.2 V.

26. S11 and S22 margin, second attempt
======================================

After design note 24 the thinnest row was S22 at the crossing ff, 1.32 V,
85 C: -8.46 dB on the core with the layout repairs below, against the
design's aim of -8.5 dB at every corner and crossing. The repairs of the
drawn core came first, each rerun with the sp bench at tt, ss_hot and
ss_bcs_hot (``signoff sim signoff/lna.toml sp --corner NAME --samples 0``,
extracted layout):

- the VSS link from the pad to the follower and the bias generator is a
  10 um band of Metal5 and TopMetal1 in parallel (a 1 um Metal5 line
  102 um long before), with the bias ground returned at the VSS pad, where
  Ls meets ground;
- Cp's bottom plate is strapped straight to the VSS pad on TopMetal1;
- SRC is tapped at the middle of M1 as well as under its pad;
- COUT's bottom plate is on FS and its top plate on RFOUT, which gave S22
  about 0.1 dB at every corner;
- VBG reaches its filter over the input pads, away from RFIN, REPGATE and
  VCAS;
- MREP's dummies share its end strips, and the PMOS mirror dummies sit at
  finger pitch;
- the bias MIMs are stacked over the right end of the upper row and C1 is
  raised clear of the first pad row, so that the wider straps fit.

With these S21 at ss_hot rose from 8.62 to 8.74 dB and S11 at ss_bcs_hot
was -7.27 dB (-7.24 dB before). S22 at ff, 1.32 V, 85 C stayed at
-8.46 dB, where the output impedance has a real part of about 23 ohm, flat
from 3 to 5 GHz. The follower's current rises 16% from 1.08 to 1.32 V at
ff, 85 C: 8.5% from the PTAT reference (0.246 to 0.267 mA through NTAIL)
and the rest from MT's drain-source voltage, 0.40 to 0.59 V against the
0.62 V of MTAIL.

Trials on edits of the extracted decks (made once and not kept, except the
last row):

.. list-table::
   :header-rows: 1

   * - Change
     - S22 at ff, 1.32 V, 85 C (dB)
     - S21 at ss_hot (dB)
   * - MT and MTAIL at L = 0.5 um, widths doubled
     - -8.27
     - not run
   * - MTAIL 2 x 2.2 um (4.4 um in all)
     - -8.98
     - 8.57
   * - MTAIL 2 x 2.1 um (4.2 um in all), kept
     - -8.72
     - 8.66

The longer channel raised the follower's current instead of holding it,
and 2 x 2.2 um cost 0.17 dB of S21 at ss_hot against 0.08 dB for
2 x 2.1 um. With MTAIL at 4.2 um (``signoff sim``, extracted layout):
S22 -8.72 dB at ff, 1.32 V, 85 C (14.84 mA from the supply), -9.12 dB at
ff_hot_lv and -10.22 dB at ss_bcs_hot; S21 8.66 dB at ss_hot and 8.79 dB at
ss_bcs_hot; S11 -7.27 dB at ss_bcs_hot. The whole crossing run and the
mismatch records are in Section 9 of the datasheet.

27. Noise in the model and at five source impedances
====================================================

The first noise sources of ``model/lna.va`` gave M1's gate noise as the
ddt() of an inner node held by a 1 ohm branch to ground and fed by a white
noise current. ngspice's .noise through OSDI read no noise from that path at
all, though the same ddt() of a terminal node and the resistive path from
the inner node both carried their noise (a one-resistor test deck, run by
hand). Fix: each unit noise source is a voltage branch, ``V(node) <+
white_noise(1)``, whose ddt() ngspice keeps. The model's noise figure then
came within 0.06 to 0.15 dB of the transistors over the band at the six
corners (``signoff sim signoff/lna.toml model``, extracted layout). With the
sign of the correlated gate share reversed, by hand on a copy of the tt
deck, the model read 0.2 dB higher at 10.6 GHz, so the sign that the fit
gives is kept.

The noise deck with a source capacitor in series (``benches/noise_source.sp``)
first failed its operating point, because C1 and the source capacitor leave
RFIN with no DC path. ngspice fell back to a transient operating point
without an error. Fix: a noiseless 1 H inductor from RFIN to ground, above
19 Gohm in the band. A 1 F capacitor that first stood for "no capacitor"
lost about three digits of the source impedance beside the 1 nH inductor
(450.0 + j133.2 ohm read as 449.4 + j134.8 ohm), which moved F by 0.002 dB
at 10.6 GHz. Fix: 10 nF, under 6 mohm in the band.
