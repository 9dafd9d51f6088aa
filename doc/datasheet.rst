.. ============================================================================
.. datasheet.rst    UWB low-noise amplifier on SG13G2
.. ============================================================================

==========================================================
UWB low-noise amplifier, 3.1 to 10.6 GHz, IHP SG13G2
==========================================================

1. Description
==============

The amplifier is a single-stage NMOS cascode with inductive source
degeneration, for the 3.1 to 10.6 GHz band of an ultra-wideband receiver. A
third-order Chebyshev band-pass ladder matches its input over the band, and
the gate-source capacitance of M1 with Lg and Ls forms the ladder's last
resonator. The gate is biased through Lg and Lp from VBG, so no resistor or
blocking capacitor sits at the gate. The cascode gate VCAS is switched to VDD
while the amplifier runs, which leaves M1 the most drain voltage at 1.08 V. A
shunt-peaked load (RL and LL) holds the gain up at the top of the band, and a
source follower drives the 50 ohm output. Every transistor is an sg13_lv MOS
on one 1.2 V supply (1.08 to 1.32 V, -40 to 85 C).

The bias generator holds two self-biased loops. The main loop is a
threshold-difference reference with start-up and power-down. The second is a
weak-inversion beta multiplier whose current is proportional to absolute
temperature over an rppd resistance. It feeds the follower's tail, and takes
about 1 uA from the main loop so that it cannot rest at zero. M1 is biased
through a scaled replica fed two thirds from the main loop and one third from
the second loop.

The IP holds no logic of its own. PD is a static input driven by the
receiver's logic, and inside the core it reaches only the power-down switches
and one transistor-level inverter of the bias generator. Nothing is
synthesised.

The drawn core holds the transistors, resistors and MIM capacitors. The five
inductors (L1, Lp, Lg, Ls and LL) are placed outside it and land on pads of
their own. In every run they are lumped models with Q = 10 at 6.5 GHz, a fixed
series resistance of 2 pi 6.5 GHz L / 10.

2. Electrical characteristics
=============================

The corners are those of the specification: tt (1.2 V, 27 C), ss_hot (ss,
1.08 V, 85 C, passives wcs), ss_cold (ss, 1.08 V, -40 C, wcs) and ff_cold
(ff, 1.32 V, -40 C, bcs). The sign-off adds two crossings of the ranges:
ss_bcs_hot (ss, 1.08 V, 85 C, passives bcs), where RL and the ladder MIMs
are low and S11 is thinnest, and ff_hot_lv (ff, 1.08 V, 85 C, passives
bcs), where S22 is thinnest. Every figure is from the extracted layout of
the drawn core (``make layout``, capacitance extraction) with the five
lumped inductors, unless it says otherwise. S-parameters and noise figure
are the worst over 3.1 to 10.6 GHz, and K and mu the least over 0.1 to
30 GHz. Noise figure is from .noise with the 50 ohm source referred to
290 K at every temperature.

The table gives each row of the specification and the bias point at every
corner, from the sign-off run ``signoff run signoff/lna.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_bcs_hot
     - ff_hot_lv
   * - S21 (dB), least
     - at least 8
     - 10.61
     - 8.66
     - 9.43
     - 11.71
     - 8.79
     - 9.63
   * - S21 at 3.1 / 6.5 / 10.6 GHz (dB)
     -
     - 10.79 / 14.0 / 10.61
     - 9.00 / 12.0 / 8.66
     - 9.73 / 13.0 / 9.43
     - 11.87 / 15.2 / 11.71
     - 8.79 / 12.7 / 9.48
     - 10.04 / 13.0 / 9.63
   * - Noise figure (dB), greatest
     - at most 5.5
     - 3.45
     - 4.52
     - 3.12
     - 2.78
     - 4.39
     - 4.09
   * - Noise figure at 6.5 GHz (dB)
     - at most 3.5 at tt (stretch)
     - 2.55
     - 3.39
     - 2.25
     - 1.88
     - 3.25
     - 3.02
   * - S11 (dB), greatest
     - at most -6
     - -7.94
     - -7.76
     - -8.02
     - -7.94
     - -7.27
     - -7.30
   * - S22 (dB), greatest
     - at most -8
     - -10.63
     - -12.02
     - -11.01
     - -9.74
     - -10.21
     - -9.12
   * - Rollett K, least
     - above 1
     - 13.0
     - 17.6
     - 17.0
     - 10.2
     - 14.0
     - 11.9
   * - mu, least
     -
     - 1.08
     - 1.11
     - 1.12
     - 1.06
     - 1.06
     - 1.06
   * - Gain at 6.5 GHz, transient (dB)
     - at least 8
     - 13.89
     - 11.97
     - 12.88
     - 15.08
     - 12.61
     - 12.90
   * - Supply power (mW)
     - at most 16 at tt
     - 13.41
     - 10.79
     - 8.99
     - 16.22
     - 12.91
     - 13.93
   * - Supply current (mA)
     -
     - 11.17
     - 9.99
     - 8.33
     - 12.29
     - 11.96
     - 12.89
   * - Cascode current (mA)
     -
     - 6.67
     - 5.88
     - 5.57
     - 7.66
     - 6.96
     - 7.15
   * - M1 drain (V)
     - at least 0.2
     - 0.375
     - 0.249
     - 0.230
     - 0.494
     - 0.222
     - 0.318
   * - Cascode drain LD (V)
     - at least 0.45
     - 0.826
     - 0.722
     - 0.745
     - 0.926
     - 0.718
     - 0.708
   * - Power-down current (uA)
     -
     - 0.098
     - 0.24
     - 0.0097
     - 0.024
     - 0.24
     - 2.57

The power limit applies at tt. The M1 drain and LD rows are the design's
own, which keep M1 and M2 saturated. The transient gain is read 1.85 us
after PD falls, once the bias has settled (Section 4.4).

.. image:: img/sparameters.png

.. image:: img/noise_figure.png

The two plots are drawn by ``scripts/plots.tcl`` (``make plots``) from the
sp and noise folders of the sign-off run above (``build/signoff/lna``), on
the extracted layout, at the four corners of the specification.

Mismatch samples ran at tt, ss_bcs_hot and ff_hot_lv in the sign-off run,
and at ss_hot, ss_bcs_hot and ff_hot_lv in the records of Section 9; no
other corner or crossing was sampled. Ten samples at tt (rows
s21_mismatch, nf_mismatch and power_mismatch) give a least S21 of 10.42 to
10.66 dB, a greatest noise figure of 3.42 to 3.53 dB and a supply power of
12.76 to 13.74 mW. Ten samples at each of ss_bcs_hot and ff_hot_lv (the
sp bench alone, the design's rows s11_mismatch_corners and
s22_mismatch_corners) give S11 of -7.20 dB at worst (ss_bcs_hot, sample 9)
and S22 of -8.96 dB at worst (ff_hot_lv, sample 1). signoff draws the
samples from fixed seeds, so the ten of the sign-off run at a corner are the
first ten of the twenty in its record (sample 9 at ss_bcs_hot reads
-7.196 dB in both).

2.1 Stability
-------------

The amplifier is unconditionally stable at every corner from 0.1 to 30 GHz,
with K and mu above 1 at every point. K is least near 8.5 GHz and mu at
0.1 GHz, where both ports reflect almost fully. The plot below is drawn by
``make plots`` from the sign-off run named above, on the
extracted layout.

.. image:: img/stability.png

3. Bias generator
=================

The main reference current is set by the difference of the gate-source
voltages of a short device like M1 and a long one, across RREF (3.6 kohm),
about 50 uA at tt. The follower's loop carries about 17.5 uA in RFREF
(5.2 kohm) at tt. Both are read from the voltages across RREF and RFREF in
the startup bench.

3.1 Start-up
------------

The startup bench ramps the supply from 0 V to its corner value in 100 us
with PD low, and compares each loop's current at the end of the ramp with the
same circuit forced into its on-state. The table gives both errors and the
start-up branch's current once the bias runs, from the sign-off run on the
extracted layout. The specification's limits are 5% for the error and 1% for
the start-up branch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Main loop error (%)
     - Follower loop error (%)
     - Start-up branch once running (% of reference)
   * - tt
     - 0.00011
     - 0.000033
     - 0.00037
   * - ss_hot
     - 0.00028
     - 0.00030
     - 0.0010
   * - ss_cold
     - 0.000052
     - 0.000062
     - 0.00000040
   * - ff_cold
     - 0.000053
     - 0.000026
     - 0.000044
   * - ss_bcs_hot
     - 0.00012
     - 0.000096
     - 0.00083
   * - ff_hot_lv
     - 0.00019
     - 0.00045
     - 0.019

3.2 Power-down
--------------

With PD high the inverter turns the start-up off, pulls the PMOS mirror
gates of both loops to VDD, switches VCAS from VDD to VSS and pulls VBG,
NTAIL and the follower loop's NMOS gate to VSS. The power bench reads the
power-down current 6 to 8 us after PD rises, and Section 2 gives it at the
corners (0.0097 to 2.57 uA).

Leakage is worst at ff, 1.32 V, 85 C. There the crossings run
(``make crossings``, record "Crossings of the corner ranges", extracted
layout) reads 2.81 uA with bcs passives and 2.75 uA with wcs passives, so
this datasheet gives 2.8 uA as the maximum power-down current. Of the
sign-off corners, ff_hot_lv comes closest (2.57 uA).

4. Integration
==============

4.1 Ports and pads
------------------

The core's ports are listed below. Each inductor terminal has a 20 um
TopMetal2 pad of its own, and X2 has three.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V (1.08 to 1.32 V) and ground
   * - PD
     - digital in
     - power-down, high is off, 1.2 V CMOS level, no pull-up or pull-down
   * - RFIN
     - RF in
     - 50 ohm input, DC-blocked by C1
   * - RFOUT
     - RF out
     - 50 ohm output, DC-blocked by Cout
   * - LN1, X2
     - pads
     - L1 between LN1 and X2, with Cp from X2 to VSS inside the core
   * - X2, VBG
     - pads
     - Lp between X2 and the bypassed gate bias VBG
   * - X2, GATE
     - pads
     - Lg between X2 and the gate of M1
   * - SRC, VSS
     - pads
     - Ls between the source of M1 and VSS
   * - LD, LR
     - pads
     - LL between the cascode drain and the lower end of RL

Each inductor lands on a pair of neighbouring pads, so that no on-chip
wiring of the core adds to it. The pads of the input sit in two rows above
M1, and those of LL beside Cc under the cascode. The table gives the centre
of each pad from the lower left corner of the core's bounding box, which
lies at (0.18, -79.58) um in the GDS of ``make layout``, and the centre
spacing of each pair.

.. list-table::
   :header-rows: 1

   * - Inductor
     - First pad (x, y in um)
     - Second pad (x, y in um)
     - Centre spacing (um)
   * - L1
     - LN1 (353.9, 127.5)
     - X2 (378.9, 127.5)
     - 25.0
   * - Lp
     - X2 (378.9, 102.5)
     - VBG (403.9, 102.5)
     - 25.0
   * - Lg
     - GATE (328.9, 102.5)
     - X2 (353.9, 102.5)
     - 25.0
   * - Ls
     - SRC (303.9, 102.5)
     - VSS (278.9, 102.5)
     - 25.0
   * - LL
     - LD (325.6, 60.3)
     - LR (295.7, 65.4)
     - 30.3

The three X2 pads are joined on TopMetal2, and any of them may take L1, Lp
or Lg. RFIN is at (322.8, 127.5), RFOUT at (484.0, 38.1), VDD at
(258.7, 17.6) and PD at (14.8, 63.0). The centres were read from the pads
and labels of the GDS with KLayout.

4.2 Inductors
-------------

The five inductors are the integrator's. The table gives the values that
every figure of this datasheet assumes, with the series resistance of the
lumped model. L1, Lp and Lg come from the ladder synthesis
(``scripts/ladder.tcl``, ``spice/ladder.spice``), Ls and LL are design
values.

.. list-table::
   :header-rows: 1

   * - Inductor
     - Value (nH)
     - Series resistance (ohm)
     - Tolerance at the six corners
   * - L1
     - 0.702
     - 2.87
     - 10%
   * - Lp
     - 2.039
     - 8.33
     - 10%
   * - Lg
     - 1.066
     - 4.36
     - 10%
   * - Ls
     - 0.260
     - 1.06
     - 10%
   * - LL
     - 2.55
     - 10.41
     - 10%

The tolerance is the largest change of one inductor, the others at their
values and nothing added at RFIN, at which every row still holds. Each
inductor was set to 0.9, 0.95, 1.05 and 1.1 times its value at the six
corners (``make inductor-sweep``, record "l1 at 0.9 to 1.1 times its design
value" and the four after it, extracted layout), and LL also to 0.8 and 1.2
times (``make ll-sweep``). Over the whole sweep the least S21 is 8.15 dB (LL
at 0.9 times at ss_bcs_hot) and the greatest S11 -6.52 dB (Lp at 1.1 times
at ss_bcs_hot); with any one inductor at 0.95 or 1.05 times, S21 is 8.47 dB
or more. The noise figure, S22 and K stay met over every setting. LL is the
most sensitive: at 0.8 times it gives S21 7.50 dB at ss_bcs_hot and 7.86 dB
at ss_hot, outside this tolerance.

4.3 Supply, decoupling and power-down sequencing
------------------------------------------------

The core holds no supply decoupling of its own: VDD and VSS face each other
through 64 fF of extracted wiring. RL and the follower's drain return their
RF current through VDD, so the receiver must decouple VDD to VSS at the
core's VDD and VSS pads. Every figure of this datasheet assumes an ideal
supply and an ideal ground, with the 50 ohm source, the load and the
decoupling returned to the VSS pad. Inductance from the VSS pad to a ground
that both ports share adds to Ls and carries the follower's output current
back to the input, so it fails S22 and Rollett K. In hand runs on the
extracted layout, with 1 nH and 0.1 ohm in series with the supply and 100 pF
with 0.2 ohm from VDD to VSS, 0.1 nH of it fails S22 at tt, ff_cold,
ss_bcs_hot and ff_hot_lv, and 0.3 nH fails K. With the load returned to the
VSS pad (an on-chip next stage) and only the source behind the inductance, K
and S22 hold up to 1 nH, and S11 fails at 1 nH (ss_bcs_hot and ff_hot_lv).

Copies of the sign-off run's sp decks at tt, ss_hot and ff_hot_lv
(extracted layout) were run once by hand with 1 nH and 0.1 ohm in series
with the supply (a bond wire) and a capacitor from VDD to VSS with 0.2 ohm
in series:

.. list-table::
   :header-rows: 1

   * - Decoupling at the pads
     - S21 least, tt / ss_hot / ff_hot_lv (dB)
     - S22 greatest, tt / ss_hot / ff_hot_lv (dB)
   * - ideal supply
     - 10.61 / 8.66 / 9.63
     - -10.63 / -12.02 / -9.12
   * - none
     - 4.12 / 1.95 / 3.18
     - +2.32 / +1.84 / +1.63
   * - 20 pF
     - 10.51 / 8.69 / 9.66
     - -10.14 / -11.59 / -8.71
   * - 50 pF
     - 10.62 / 8.67 / 9.64
     - -10.47 / -11.97 / -8.99
   * - 100 pF
     - 10.61 / 8.66 / 9.63
     - -10.58 / -12.02 / -9.08

The receiver should therefore place at least 100 pF of MIM from VDD to VSS
beside the core's pads, with under 0.2 ohm in series; S11 moved by 0.03 dB
or less with any of the capacitors above. A bank of that size on chip would
be about 67,000 um^2 of MIM at the kit's 1.5 fF/um^2, more than half the
core's 119,000 um^2, so it is left to the receiver's supply network, which
it can share.

The VSS pad is also the ground of Ls. The follower and the bias generator
return to it over a link 10 um wide of Metal5 and TopMetal1 in parallel,
about 14 squares: about 0.21 ohm with the sheet resistances of the kit's
Magic extraction rules (88 and 18 mohm per square, typical) and 0.24 ohm
with their high values, so about 1 mV at the follower's 4.5 mA. This is a
hand estimate from the drawn geometry; the sign-off extraction holds
capacitance only.


PD may be low or high while the supply rises. With PD low, the bias starts
from a supply ramp of 100 us (startup bench) or of 1 us (power bench) at
every corner. With PD high, the core stays off until PD falls (Section 4.4).
The tran bench releases PD 0.2 us after a 1 us ramp. PD has no pull-up or
pull-down in the core, so it must be driven at all times. Every bench drives
it through 1 kohm, with an edge of 1 ns in the power and settling benches
and 100 ps in the tran bench.

4.4 Bias settling after PD falls
--------------------------------

With the supply up and PD held high, PD falls through 1 kohm with a 1 ns
edge. The table gives the time from PD's fall through half the supply until
each current stays within 1% of its final value. The follower's current is
the supply current less the cascode current, so it carries the bias
generator's 0.4 mA as well. The figures are from ``make settling``
(``signoff sim -j 7 sweeps/settling.toml settling --corner
tt,ss_hot,ss_cold,ff_cold,ss_bcs_hot,ff_hot_lv --samples 0 --out
build/sweeps/settling``, record "Bias settling after PD falls"), on the
extracted layout.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cascode (us)
     - Supply (us)
     - Follower (us)
     - Cascode current (mA)
   * - tt
     - 1.17
     - 1.09
     - 0.55
     - 6.67
   * - ss_hot
     - 1.54
     - 1.44
     - 0.76
     - 5.88
   * - ss_cold
     - 1.49
     - 1.42
     - 0.78
     - 5.57
   * - ff_cold
     - 0.89
     - 0.84
     - 0.42
     - 7.66
   * - ss_bcs_hot
     - 1.16
     - 1.09
     - 0.69
     - 6.96
   * - ff_hot_lv
     - 0.96
     - 0.89
     - 0.41
     - 7.15

The amplifier is ready 1.54 us after PD falls at the slowest corner, and the
cascode is the last current to settle. The record's own row holds every
corner under the 1.85 us after which the tran bench reads its gain (Design
notes, note 19).

4.5 S-parameter files
---------------------

``make touchstone`` runs the sp and noise benches on the extracted core at
the six corners of the sign-off, and the noise bench again at five source
impedances (``benches/noise_source.sp``, ``sweeps/noise_parameters.toml``).
It writes ``build/touchstone/lna_CORNER.s2p`` for each corner. The files are
Touchstone 1.1 (``# GHz S RI R 50``), with S11, S21, S12 and S22 from 0.1 to
30 GHz in 0.1 GHz steps, followed by the two-port noise block from 3.1 to
10.6 GHz in 0.1 GHz steps (NFmin in dB, the magnitude and angle of the
optimum source reflection against 50 ohm, and Rn over 50 ohm). Comment lines
name the corner, the netlist and both commands. The files hold the core with
the five lumped inductors of Section 4.2, so other inductors need a run of
their own.

The noise parameters are fitted by ``scripts/noise_parameters.tcl`` to
``F = Fmin + Rn / Gs |Ys - Yopt|^2`` by least squares at each frequency over the
five impedances below. The series inductor and capacitor are noiseless, so
the source resistance alone sets the source noise.

.. list-table::
   :header-rows: 1

   * - Source
     - Resistance (ohm)
     - Series element
   * - 1
     - 50
     - none
   * - 2
     - 25
     - none
   * - 3
     - 100
     - none
   * - 4
     - 50
     - 1 nH (+19 to +67 ohm over the band)
   * - 5
     - 50
     - 0.5 pF (-103 to -30 ohm over the band)

The target fails unless the fitted F at 50 ohm gives back the noise bench's
own figure within 0.1 dB at every frequency of the band. In the run of
``make touchstone`` on the final design the greatest difference was under
4e-9 dB at every corner, because the extracted core is a linear noisy
two-port at each frequency. The table gives the fitted parameters at tt from
the same run.

.. list-table::
   :header-rows: 1

   * - Frequency (GHz)
     - NFmin (dB)
     - \|Gamma_opt\|
     - Angle of Gamma_opt (deg)
     - Rn / 50 ohm
   * - 3.1
     - 3.378
     - 0.144
     - 105.0
     - 0.407
   * - 6.5
     - 2.536
     - 0.064
     - -171.4
     - 0.256
   * - 10.6
     - 3.320
     - 0.187
     - 43.8
     - 0.530

At 6.5 GHz the 50 ohm source lies close to the optimum, so NFmin is 0.011 dB
below the noise bench's 2.547 dB there.

4.6 Load at RFIN
----------------

The chip's bond pad and its ESD protection are placed in parallel with RFIN,
outside the core. The capacitance that they add from RFIN to VSS must not
exceed 100 fF, beyond the core's own 16.7 fF of pad and C1 plate (read from
the extracted netlist of a ``make rfin-load`` run). With 100 fF every row of
the specification is met at the six sign-off corners, with the inductors at
their values. The allowance does not add to the inductor tolerance of
Section 4.2. In hand runs on the extracted layout, 100 fF together with one
inductor 10% off fails S11 (Lp at 1.1 times, at ss_bcs_hot and ff_hot_lv)
and S21 (Lg at 1.1 times, at ss_hot). With 100 fF alone, S11 is thinnest, at
-6.33 dB at ss_bcs_hot (ss, 1.08 V, 85 C, passives bcs), and at 150 fF it
reaches -5.90 dB there and -5.94 dB at ff_hot_lv. At tt, ss_hot and ff_cold
alone, 150 fF still holds every row and 200 fF misses S21 and S11 at ss_hot
(7.83 dB and -5.89 dB). A larger pad capacitance must be taken into the
ladder by synthesising it again (``make ladder``).

The table gives the figures at each added capacitance at ss_bcs_hot, where
the limit is set, from ``make rfin-load`` (``doc/records/rfin_load.md``,
extracted layout, 50 fF steps from 0 to 300 fF at the six corners).

.. list-table::
   :header-rows: 1

   * - Added capacitance (fF)
     - 0
     - 50
     - 100
     - 150
     - 200
   * - S11, greatest over the band (dB)
     - -7.27
     - -6.79
     - -6.33
     - -5.90
     - -5.51
   * - S21, least over the band (dB)
     - 8.79
     - 8.76
     - 8.73
     - 8.70
     - 8.64
   * - Noise figure, greatest over the band (dB)
     - 4.39
     - 4.48
     - 4.65
     - 4.89
     - 5.17

The kit's own ESD pairs were run at RFIN as they are meant to be connected
(``diodevdd`` from RFIN to VDD, ``diodevss`` from VSS to RFIN), with no other
added capacitance, in the same target. The 2 kV pair presents 51 to 58 fF at
6.5 GHz over the six corners and costs at most 0.59 dB of S11, 0.17 dB of S21
and 0.16 dB of noise figure. It leaves S11 at -6.72 dB at worst
(ss_bcs_hot), so about 45 fF is left for the bond pad. The 4 kV pair
presents 102 to 115 fF and leaves S11 at -6.20 dB at ss_bcs_hot, so it
leaves no room for a pad. The diodes' own noise is under 0.6% of F - 1. A
pair together with an added pad capacitance was not simulated.

4.7 Deliverables
----------------

The views of the core for a receiver's design are listed below. The GDS and
the Touchstone files are built and not committed, and every other view is
committed.

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Made by
   * - Layout
     - ``build/layout/lna_core.gds``
     - ``make layout`` (``layout/lna_core.tcl`` in Magic)
   * - LEF abstract
     - ``lef/lna_core.lef``
     - ``make lef`` (Magic's ``lef write`` on the GDS, ``layout/lef.tcl``)
   * - Symbol of the amplifier with its inductors
     - ``xschem/lna_top.sym``
     - drawn in xschem, subcircuit ``lna_top`` of ``spice/lna_top.spice``
   * - Symbol of the core
     - ``xschem/lna_core.sym``
     - drawn in xschem, subcircuit ``lna_core`` of ``spice/lna_core.spice``
   * - Black box for digital simulation and floorplanning
     - ``verilog/lna_core.v``
     - written by hand
   * - Behavioural model with noise
     - ``model/lna.va``, ``model/lna_model.spice`` and each corner's card
     - ``make model`` and the model bench (Section 7)
   * - S-parameters with noise parameters
     - ``build/touchstone/lna_CORNER.s2p``
     - ``make touchstone`` (Section 4.5)

Each pin of the LEF is the TopMetal2 of its net, pads and straps, and every
other shape is obstruction. PD is an input, VDD power, VSS ground and every
other pin an analog inout. The LEF's size is the drawn layout's, 546.315 by
217.92 um, as the lef check of ``signoff run signoff/lna_core.toml`` read
it. ``signoff run signoff/lna_core.toml`` holds the LEF true of the
layout (its lef check) and the committed file equal to one built in the same
run (its rebuilt check). The two symbols and the black box keep the pin
order of the SPICE subcircuits, which ``tests/test_views.tcl`` checks by
netlisting a schematic that places each symbol and by compiling the black
box with Icarus Verilog.

5. Layout
=========

The drawn core (``layout/lna_core.tcl``, built by ``make layout``) is
546 x 218 um (119,053 um^2), the bounding box of its GDS. It holds the
cascode, the follower, the bias generator, their MIM capacitors, the ladder
MIMs C1 and Cp, and a 20 um TopMetal2 pad for each inductor terminal (LN1,
X2 three times, VBG, GATE, SRC, LD, LR) and for RFIN, RFOUT, VDD, VSS and
PD. The script reads every device's size and nets from the leaf netlists, so
the drawing follows the schematics.

.. image:: img/layout.png

The picture is drawn from the GDS of ``make layout`` by ``make
layout-image``.

The bias generator fills the left part: its NMOS and resistors in a lower
row, its PMOS in an upper row, and a channel of Metal4 rails between them.
Its MIMs are stacked over the right end of the upper row. The PMOS mirrors
of each loop are one device in a common-centroid order, its right half
mirroring its left, with a dummy pair at each end that shares the group's
end strips at the finger pitch.

The cascode sits at the right end of the lower row. M1 is one row of 155
fingers of 2 um. Its replica MREP (4 fingers of the same width and length)
stands at its left end in the same row, with a dummy finger each side that
shares MREP's end strips, so the three are one active area. M1 follows at
the least active space (0.21 um), on MREP's finger pitch; the kit's devices
can share a diffusion only where their facing strips are one net, and MREP
and M1 have none in common. M2 lies under the middle of M1, with contacts
on a fifth of each strip and its gates joined by a poly bar above it. D1
rises from M2 on Metal2 to the bar of M1's drains, and LD falls on Metal1
to a Metal4 bus under M2, so that D1, LD and VCAS do not cross. SRC is
tapped at the middle of M1 as well as under its pad. A closed substrate-tie
ring holds MREP, M1 and M2, with a Metal5 VSS strap along its top joined to
the VSS pad. Cc lies under the ring with the LD pad on its top plate, and
the follower, its tail and Cout to its right. Cout's bottom plate is on the
follower's source and its top plate on RFOUT.

The input pads stand in two rows over the ring, with LN1 on the top plate of
C1 and Cp above the X2 pads. Cp's bottom plate is strapped straight to the
VSS pad on TopMetal1, over C1. The VBG filter (four MIMs in a square) lies
beside the VBG pad, and VBG reaches it over the top of the input pads, away
from RFIN and X2. The follower and the bias generator return to the VSS
pad over a link 10 um wide of Metal5 and TopMetal1 (Section 4.3). Every
bypass and shunt MIM has its bottom plate on VSS, except CPGATE, whose
plate is on VDD.

The extracted capacitance on the signal nodes is given below, summed from
the capacitors of the extracted netlist of ``signoff run
signoff/lna_core.toml`` (Magic, capacitance only). D1, FG and FS are the
inner nets xcas_d1, xfol_fg and xfol_fs.

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - To VSS (fF)
     - Largest coupling
   * - LD
     - 16
     - 6
     - D1, 3 fF
   * - FG
     - 19
     - 13
     - LD, 3 fF
   * - GATE
     - 55
     - 27
     - SRC, 17 fF
   * - SRC
     - 104
     - 23
     - D1, 62 fF
   * - D1
     - 86
     - 8
     - SRC, 62 fF
   * - RFIN
     - 21
     - 17
     - LN1, 3 fF
   * - RFOUT
     - 24
     - 17
     - FS, 6 fF

FG's capacitance to VSS is mostly Cc's bottom plate (about 10 fF). Most of
D1's capacitance couples to SRC through the source strap over M1's drain
strips, which costs little gain (Design notes, note 15); halving it was
measured and bought 0.04 dB of S21 for 0.08 dB of S11 (note 24). With
Cout's plates swapped RFOUT carries 24 fF (47 fF with the bottom plate on
RFOUT), and VBG couples no extracted capacitance to RFIN and 0.1 fF to
VCAS. The core passes the
kit's DRC and LVS in ``signoff run signoff/lna_core.toml``, and the
project's own LU.b and wide-line spacing scripts (``make rules``) find no
violation.

6. Linearity
============

Linearity at 6.5 GHz comes from two sources. The transistor runs drive the
whole amplifier with the extracted core at tt, powered up and released from
PD as in the tran bench, with the tones starting once the bias has settled.
Each transient takes about 4 minutes, so they are made outside CI by ``make
linearity`` (records "Two tones at 6.5 and 6.6 GHz, tt" and "One tone at
6.5 GHz in 2 dB steps, tt"). The model's two-tone run is part of the model
bench at every corner of every sign-off run (Section 7).

IIP3 is the available power of one tone plus half the difference between
the weaker fundamental and the stronger third-order product at the 50 ohm
load. The tones are at 6.5 and 6.6 GHz, the products at 6.4 and 6.7 GHz, all
read over 10 ns. Input P1dB is the available power at which the gain of one
tone has fallen 1 dB below its gain at -40 dBm. The table gives both sources.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_bcs_hot
     - ff_hot_lv
   * - IIP3 (dBm), -40 dBm a tone
     - transistors
     - -10.06
     -
     -
     -
     -
     -
   * - IIP3 (dBm), -35 dBm a tone
     - transistors
     - -10.13
     -
     -
     -
     -
     -
   * - IIP3 (dBm), -35 dBm a tone
     - model
     - -9.78
     - -8.21
     - -10.74
     - -11.43
     - -8.11
     - -10.48
   * - IM3 slope, -40 to -35 dBm (dB/dB)
     - transistors
     - 3.02
     -
     -
     -
     -
     -
   * - IM3 slope, -40 to -35 dBm (dB/dB)
     - model
     - 3.00
     - 3.01
     - 3.03
     - 2.99
     - 3.00
     - 2.97
   * - Input P1dB (dBm)
     - transistors
     - -18.90
     -
     -
     -
     -
     -
   * - Output P1dB (dBm)
     - transistors
     - -5.95
     -
     -
     -
     -
     -

The transistor figures are from ``make linearity``, which runs ``signoff sim
-j 7 sweeps/linearity.toml twotone --corner tt --samples 0 --at
pin=-40,-35`` and ``signoff sim -j 7 sweeps/linearity.toml compression
--corner tt --samples 0`` on the extracted layout. The model figures are from
the model bench of ``signoff run signoff/lna.toml``. The model reads 0.35 dB
above the transistors at tt. The specification's stretch row asks for at
least -12 dBm from the model, and the least is -11.43 dBm at ff_cold, where
the gain is highest. The products rise 3.0 dB per dB at -40 and -35 dBm a
tone, so both levels lie in the weakly nonlinear range.

7. Behavioural model
====================

``model/lna.va`` is a Verilog-A model of the drawn core (module
``lna_core_model``), compiled by OpenVAF (``make model`` writes
``build/model/lna.osdi``). It is a signal model. Every node sits at 0 V, and
the bias, power-down and start-up are not modelled. It holds:

* the admittance matrix between the core's pins, the cascode node D1 and the
  follower's gate and source, each entry a conductance and a capacitance,
  with C1, Cc and Cout as two-terminal branches,
* a series gate resistance in front of M1,
* a cubic in the current of M1 (in its gate-source voltage), of M2 (in D1
  and in LD) and of the follower, and in the charges on M1's gate, D1, LD
  and the follower's gate,
* noise sources: M1's drain noise from D1 to its source, M1's gate noise
  with its share correlated to the drain noise, M2's drain noise from LD to
  D1, the plate-resistance noise of C1 and Cout across each capacitor, and
  the rest of each node's noise as a source to ground.

The model bench (``model/bench.tcl``, bench ``model`` of
``signoff/lna.toml``) fits it at every corner of every sign-off run, from
block runs of the extracted core at that corner:

* the operating point of the whole amplifier with its inductors,
* the admittance matrix, with each of twelve nodes held at its bias and
  driven in turn from 3.1 to 10.6 GHz in 0.1 GHz steps,
* DC sweeps of 50 mV each way at GATE, D1, LD and the follower's gate, each
  fitted with a fifth-order polynomial of which the second and third
  coefficients are kept,
* the capacitance at 6.5 GHz at five bias points 20 mV apart at the same
  four nodes, fitted with a quadratic,
* .noise runs with the same twelve nodes held, at 16 frequencies from 3.1
  to 10.6 GHz, giving each node's short-circuit noise current and the cross
  spectrum of five pairs (D1 and the source, LD and D1, the gate and D1,
  RFIN and LN1, the follower's source and RFOUT).

The noise sources are densities. A white source is the mean of its density
over the band, and a source that rises with frequency is a charge density
(omega^2 q) fitted by least squares. The gate noise's correlated share is
read from the imaginary part of the gate and D1 cross spectrum. The tt card
of ``signoff run signoff/lna.toml`` (extracted layout) gives a correlation of
0.345j between the gate and drain noise, the value expected of a MOS channel,
a drain noise of 9.0e-22 A^2/Hz for M1 and 5.8e-22 A^2/Hz for M2. The real
part of the correlation, at most 0.031 in size in one run of the held-port
deck by hand at tt, is left out of the model. Note that ngspice drops
the noise of a ddt() of a resistor-held inner node of an OSDI model, so each
unit noise source in ``lna.va`` is a voltage branch.

The bench then runs the sp bench's deck twice on ``spice/lna_top.spice``
itself, once with the extracted core and once with the model as its
``lna_core`` (``model/lna_model.spice``, a subcircuit with the core's ports
around the fitted instance), and prints the greatest difference of S21 over
3.1 to 10.6 GHz. It runs the noise bench's deck the same two ways and
prints the greatest difference of noise figure over the same band, which
lies at 10.6 GHz at every corner. Both
runs share the top level, so a slip in it moves the
model and the transistors alike and leaves the difference. The design's own
row ``model_gain_6g5`` therefore holds the model's S21 at 6.5 GHz to the
specification's gain of at least 8 dB. The table gives the figures of
``signoff run signoff/lna.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_bcs_hot
     - ff_hot_lv
   * - S21 of the model less the transistors, greatest (dB)
     - at most 1
     - 0.11
     - 0.10
     - 0.10
     - 0.11
     - 0.10
     - 0.11
   * - NF of the model less the transistors, greatest (dB)
     - at most 0.5 (design row)
     - 0.09
     - 0.15
     - 0.11
     - 0.06
     - 0.08
     - 0.08
   * - NF at 6.5 GHz, model (dB)
     -
     - 2.58
     - 3.44
     - 2.29
     - 1.90
     - 3.28
     - 3.05
   * - NF at 6.5 GHz, transistors (dB)
     -
     - 2.55
     - 3.39
     - 2.26
     - 1.88
     - 3.25
     - 3.02
   * - S21 at 6.5 GHz, model (dB)
     - at least 8 (design row)
     - 13.93
     - 11.99
     - 12.93
     - 15.17
     - 12.63
     - 13.00
   * - S21 at 6.5 GHz, transistors (dB)
     -
     - 13.97
     - 12.04
     - 12.99
     - 15.20
     - 12.67
     - 13.03
   * - IIP3, model (dBm)
     - at least -12 (stretch)
     - -9.78
     - -8.21
     - -10.74
     - -11.43
     - -8.11
     - -10.48

The planted fault ``ls_takes_ll`` gives Ls the value of LL in
``spice/lna_top.spice``. In the fault run of ``signoff run
signoff/lna.toml`` the model's S21 at 6.5 GHz fell to 5.20 to 7.77 dB over
the six corners, so the row fails at every corner.

The planted fault ``noise_density_unsquared`` reads the held-port noise runs
without squaring them, so every fitted noise source is far too large. In the
same fault run the model's noise figure differed from the transistors' by
106.2 to 106.7 dB over the six corners, so the model_nf row fails at every
corner.

After a sign-off run, each corner's fitted card is
``build/signoff/lna/spec/model/CORNER/model_card.spice``. A receiver
simulation can include it with ``spice/lna_top.spice``, whose include of
``lna_core.spice`` is then replaced by ``spice/ladder.spice`` and
``model/lna_model.spice``, and load the model with ``pre_osdi
build/model/lna.osdi``. The deck ``sp_model/run.sp`` in the same folder is
built that way. The model was compared with the transistors at -40
and -35 dBm a tone only. At higher levels the orders above the third, which
the fit leaves out, matter, and the transistors compress 1 dB at -18.9 dBm.

8. Changes from the original design
===================================

The published design ("A systematic approach to CMOS ultra-wideband
low-noise amplifier design with LC ladder matching", Sections II to V) is a
0.13 um CMOS cascode on a 1 V supply, with a two-section LC ladder at its
input, an RF choke as its load and a source follower at its output. The table
compares it with this design and gives the reason for each change.

.. list-table::
   :header-rows: 1

   * - Item
     - Published design
     - This design
     - Reason
   * - Process and supply
     - 0.13 um CMOS, 1 V (abstract and Section V)
     - SG13G2 sg13_lv MOS, 1.2 V (1.08 to 1.32 V, -40 to 85 C)
     - the kit of this IP and its supply range
   * - Input match
     - two L sections of equal Q (Section III)
     - third-order Chebyshev band-pass ladder from its low-pass prototype,
       2.8 to 11.0 GHz with 0.02 dB ripple, its last resonator the gate's
       0.62 pF with Lg and Ls
     - a synthesised ladder covers the band by construction, and the design
       band is wider than 3.1 to 10.6 GHz so that the MIM spread and the
       VBG bypass keep both edges matched (Design notes, notes 6, 23 and
       24)
   * - Input device
     - 120 um, Ls 0.8 nH for a bond-wire package (Sections II and III)
     - M1 310 um (155 fingers of 2 um, L 0.13 um), Ls 0.26 nH on a pad
     - Ls near 50 ohm / (2 pi fT) for M1's fT, and M1 sized from the gate
       impedance that the extracted device presents (notes 1, 15 and 23)
   * - Cascode device and bias
     - cascode current 3.92 mA (Section IV)
     - M2 84 um (42 fingers of 2 um), VCAS switched to VDD by MPCAS,
       6.67 mA at tt
     - M1's drain voltage at 1.08 V and its fT, which sets the noise at
       10.6 GHz at 85 C (notes 3 and 13)
   * - Load
     - RF choke of 3 nH (Section IV)
     - RL (rppd 30 x 5 um, about 45 ohm) with LL 2.55 nH in series
     - a resistive load holds the low band, the peaking inductor the high
       band
   * - Output
     - source follower sized from its gm (Section IV)
     - MF 70 um (7 fingers, L 0.13 um), tail MT 96 um (48 fingers,
       L 0.26 um) mirrored from MTAIL (two fingers of 2.1 um) fed by a PTAT
       loop, Cc 1.4 pF, Cout about 8.5 pF (a 75 um MIM)
     - the follower's gm must stay between the gain at ss_hot and S22 at
       ff, 85 C (notes 13, 14, 23, 24 and 26)
   * - Inductors
     - no loss stated
     - Q = 10 at 6.5 GHz, fixed series resistance (Section 4.2)
     - the loss of on-chip inductors, which costs most at 3.1 GHz, where Q
       is 4.8
   * - Bias
     - a gate bias of about 0.65 V, no generator described (Section IV)
     - threshold-difference reference with start-up and power-down, a PTAT
       loop for the follower's tail, M1 biased from a replica through Lp
     - a bias that tracks M1 over the corners and an off state for the
       receiver (notes 7, 13 and 14)
   * - Power
     - 8.846 mW (Section IV)
     - 13.41 mW at tt
     - the inductor loss and the slow and hot corner

The ladder's elements are compared below by kind. The published values are
those of Section III, where the series reactances Xs1 and Xs2 and the shunt
reactances Xp1 and Xp2 become an inductor, a capacitor, a capacitor and an
inductor. This design's values are written by ``make ladder``, and C3 is the
effective gate capacitance that M1 is sized to present.

.. list-table::
   :header-rows: 1

   * - Element
     - Published
     - This design
   * - series inductors
     - L1 0.8 nH
     - L1 0.702 nH, Lg 1.066 nH
   * - series capacitors
     - C2 0.641 pF
     - C1 1.172 pF, and C3 0.62 pF presented by M1's gate
   * - shunt capacitor
     - C1 0.235 pF
     - Cp 0.403 pF
   * - shunt inductor
     - L2 4 nH
     - Lp 2.039 nH, to the bypassed VBG
   * - source inductor
     - Ls 0.8 nH
     - Ls 0.26 nH

The devices that set a figure are listed below. The currents at tt are
those of the power bench in the sign-off run on the extracted layout: the
cascode current, and the supply current less the cascode current for the
follower with the bias generator. The bias currents are those of the
startup bench.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Current at tt
     - Sets
   * - M1
     - 310 / 0.13 um, 155 fingers
     - 6.67 mA
     - input match, gain, noise
   * - M2
     - 84 / 0.13 um, 42 fingers
     - 6.67 mA
     - M1's drain, LD capacitance
   * - RL
     - rppd 30 x 5 um, about 45 ohm
     - 6.67 mA
     - gain at 3.1 GHz, LD voltage
   * - MF
     - 70 / 0.13 um, 7 fingers
     - 4.50 mA with the bias
     - S22, follower loss
   * - MT
     - 96 / 0.26 um, 48 fingers
     - 4.50 mA with the bias
     - follower current, mirrored from MTAIL (2 x 2.1 um)
   * - MREF1, MREF4
     - 4 / 0.13 um and 32 / 2 um
     - about 50 uA
     - main reference, with RREF 3.6 kohm
   * - MFREF1, MFREF8
     - 20 / 1 um and 160 / 1 um
     - about 17.5 uA in RFREF
     - PTAT loop, with RFREF 5.2 kohm
   * - MREP
     - 8 / 0.13 um, 4 fingers
     - M1's current scaled by 4 / 155
     - M1's bias through RFILT, VBG and Lp

The changes made to meet the corners are described in the Design notes,
notes 12 to 17 and 21 to 26, and summarised here. The MIM bottom plates went
into the schematic's wire loads, with every bypass plate on VSS but
CPGATE's (note 12). The design was then changed, not retuned: VCAS tied to
VDD, the current split anew between the cascode and the follower, RL 30 um
wide, Cc 1.4 pF with its plate on the follower's gate, MF 70 um, and the
follower's tail fed from the PTAT loop (note 13). A third of the replica's
current comes from the PTAT loop, which mended M1's drain at the cold
crossing (note 14). On the first extracted core M1 went from 320 to 310 um,
M2 from 90 to 84 um and LL from 2.3 to 2.45 nH (note 15). The benches changed
for the extracted netlist and not the circuit (note 16), and the LD pad was
placed on Cc's top plate (note 17). The cascode was then drawn again, with
M2's contacts short and its gate bar above it, so that LD extracts to 16 fF
instead of 28 fF (notes 21 and 22). The gain this freed at 10.6 GHz was
traded for the low band: the ladder over 2.8 to 11.0 GHz, Ls 0.26 nH, LL
2.55 nH, and MT 48 fingers for S22 at ff, 85 C (note 23). The ladder then
took the gate's real capacitance, 0.62 pF, with 0.02 dB ripple for S11 at
4.2 GHz; Cout grew to a 75 um MIM and MTAIL to two fingers for S22 (note
24). The layout was repaired (a wide VSS link, Cp's ground strap, a centred
SRC tap, Cout's plates swapped, VBG kept from the input, the replica's and
mirrors' dummies sharing strips) and MTAIL widened 5% for S22 at ff, 1.32 V,
85 C (note 26). M1's drain is held at 0.2 V, not 0.25 V, because the wider
M2 that would lift it costs S21 (note 25).

9. Runs outside CI
==================

Seven sweeps are made on the extracted core and recorded, misses included
(``make sweeps``). The crossings (``make crossings``) run sp, noise, power
and startup at 16 combinations of the specification's ranges that the
sign-off corners leave out: slow and cold at high supply, fast and hot at
high supply, slow and hot at high supply, each process with the opposite
passives at both temperatures, ss at 85 C with the resistor and capacitor
corners apart, tt at both supply ends and at 1.08 V, 85 C with bcs
passives, and sf and fs. Twenty mismatch samples are run at each of ss_hot,
ss_bcs_hot and ff_hot_lv (``make mismatch-all``). LL is swept by 20% each
way (``make ll-sweep``) and each inductor by 5 and 10% each way (``make
inductor-sweep``) at the six sign-off corners (Section 4.2). The bias
settling after PD falls is run at the six corners (``make settling``,
Section 4.4), the transistor linearity at tt (``make linearity``,
Section 6), and a shunt capacitance and the kit's ESD pairs at RFIN at the
six corners (``make rfin-load``, Section 4.6). The crossings are given below, from the record "Crossings of
the corner ranges" (``make crossings SWEEP="signoff sim -j 7"``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 (dB)
     - NF (dB)
     - S11 (dB)
     - S22 (dB)
     - M1 drain (V)
     - LD (V)
     - Power-down (uA)
   * - ss, 1.32 V, -40 C, wcs
     - 10.62
     - 2.85
     - -8.46
     - -12.09
     - 0.431
     - 0.945
     - 0.0044
   * - ff, 1.32 V, 85 C, bcs
     - 10.38
     - 3.90
     - -7.55
     - -8.72
     - 0.509
     - 0.895
     - 2.81
   * - ss, 1.08 V, -40 C, bcs
     - 9.83
     - 3.02
     - -7.57
     - -11.90
     - 0.205
     - 0.737
     - 0.0122
   * - ss, 1.08 V, 85 C, res bcs, cap wcs
     - 8.89
     - 4.33
     - -7.54
     - -10.27
     - 0.222
     - 0.718
     - 0.241
   * - ss, 1.08 V, 85 C, res wcs, cap bcs
     - 8.51
     - 4.59
     - -7.49
     - -12.02
     - 0.249
     - 0.722
     - 0.234
   * - ff, 1.32 V, 85 C, wcs
     - 9.25
     - 4.10
     - -8.05
     - -10.20
     - 0.536
     - 0.898
     - 2.75
   * - ff, 1.32 V, -40 C, wcs
     - 10.44
     - 2.84
     - -8.29
     - -11.58
     - 0.520
     - 0.935
     - 0.0224
   * - ff, 1.08 V, 85 C, wcs
     - 8.62
     - 4.35
     - -7.78
     - -10.79
     - 0.344
     - 0.714
     - 2.51
   * - tt, 1.08 V, 85 C, bcs
     - 9.53
     - 4.17
     - -7.30
     - -9.59
     - 0.270
     - 0.712
     - 0.819
   * - ss, 1.32 V, 85 C, wcs
     - 9.78
     - 4.20
     - -8.20
     - -11.52
     - 0.446
     - 0.919
     - 0.256
   * - tt, 1.08 V, 27 C
     - 10.05
     - 3.58
     - -7.74
     - -11.06
     - 0.276
     - 0.727
     - 0.0958
   * - tt, 1.32 V, 27 C
     - 11.01
     - 3.39
     - -8.07
     - -10.27
     - 0.475
     - 0.924
     - 0.0994
   * - sf, 1.08 V, 85 C
     - 9.31
     - 4.29
     - -7.59
     - -10.67
     - 0.257
     - 0.711
     - 0.457
   * - fs, 1.08 V, 85 C
     - 9.26
     - 4.22
     - -7.59
     - -10.37
     - 0.312
     - 0.720
     - 1.42
   * - sf, 1.32 V, -40 C
     - 11.36
     - 2.77
     - -8.32
     - -11.41
     - 0.436
     - 0.931
     - 0.0073
   * - fs, 1.32 V, -40 C
     - 11.12
     - 2.78
     - -8.18
     - -11.10
     - 0.486
     - 0.939
     - 0.0163

Every row that applies at a crossing is met there: the power row of the
specification applies at tt, and reads 19.58 mW at ff, 1.32 V, 85 C and
16.32 mW at ff, 1.32 V, 85 C, wcs. K is 10.56 or more, the start-up error
0.0004% or less, and the start-up branch 0.027% or less once running. M1's
drain, 0.205 V at ss, 1.08 V, -40 C, bcs, is above the design's 0.2 V and
below the 0.25 V that the design review asked for (Design notes, note 25).

The mismatch records ("20 mismatch samples at ss_hot", "... at ss_bcs_hot"
and "... at ff_hot_lv", ``make mismatch MISMATCH_CORNER=NAME`` at each) run
the sp, noise and power benches on 20 samples at each corner. The worst
sample of each figure is:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ss_bcs_hot
     - ff_hot_lv
   * - S21, least (dB)
     - 8.52 (sample 13)
     - 8.70 (sample 4)
     - 9.45 (sample 9)
   * - Noise figure, greatest (dB)
     - 4.60 (sample 4)
     - 4.42 (sample 4)
     - 4.16 (sample 4)
   * - S11, greatest (dB)
     - -7.75 (sample 20)
     - -7.20 (sample 9)
     - -7.29 (sample 9)
   * - S22, greatest (dB)
     - -11.85 (sample 15)
     - -9.97 (sample 15)
     - -8.91 (sample 15)
   * - Supply power, greatest (mW)
     - 11.04 (sample 5)
     - 13.17 (sample 5)
     - 14.22 (sample 5)

Every sample meets every row of the specification at the three corners. No
other corner or crossing was sampled. With LL 20% off its value S21 falls
to 7.86 dB at ss_hot and 7.50 dB at ss_bcs_hot (record "LL at 0.8, 1.0 and
1.2 times its design value"), outside the tolerance of Section 4.2.

10. What was and was not run
============================

The sign-off run covers every row of Section 2 and the model rows of
Section 7 on the extracted core at the six corners, with ten mismatch
samples at tt for S21, noise figure and power and ten at each of ss_bcs_hot
and ff_hot_lv for S11 and S22. The plots were drawn from the same run. The
sweeps of Section 9 were run once each on the final design. The bias
settling was run at the six corners only, not at the crossings, and the
transistor linearity at tt only. The power-down current at ff, 1.32 V, 85 C
is from the crossings run, not a corner of the sign-off. The
load at RFIN of Section 4.6 was run at the six corners without mismatch,
and an ESD pair was not run together with an added pad capacitance. The
noise parameters of Section 4.5 were fitted at the six corners without
mismatch. The supply
decoupling of Section 4.3 was run by hand on copies of three sp decks and
is not repeated by any target, and the VSS link's resistance is a hand
estimate. The ground inductance of Section 4.3 and the load at RFIN with an
inductor off its value (Section 4.6) were run by hand on the extracted
core, and no target repeats them. The model is compared with the
transistors on S21 and noise figure over the band at the six corners, and
on IIP3 at tt. Its S11, S22, K and noise parameters are not compared, and
its noise was fitted and compared without mismatch.
