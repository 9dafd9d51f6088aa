.. ============================================================================
.. datasheet.rst    UWB low-noise amplifier on SG13G2
.. ============================================================================

==========================================================
UWB low-noise amplifier, 3.1 to 10.6 GHz, IHP SG13G2
==========================================================

Every figure in this datasheet is from the extracted layout of the drawn
core unless it says otherwise, made by ``signoff run signoff/lna.toml`` at
the corners of the locked limits: tt (1.2 V, 27 C), ss_hot (ss, 1.08 V,
85 C, passives wcs), ss_cold (ss, 1.08 V, -40 C, wcs) and ff_cold (ff,
1.32 V, -40 C, bcs). Ten mismatch samples are run at tt. The five inductors
are lumped models in every run.

1. Description
==============

The amplifier is a single-stage NMOS cascode with inductive source
degeneration. A third-order Chebyshev band-pass ladder matches its input over
the band, and the gate-source capacitance of M1 with Lg and Ls forms the
ladder's last resonator. The gate is biased through Lg and Lp from VBG, so no
resistor or blocking capacitor sits at the gate. The cascode gate VCAS is
switched to VDD while the amplifier runs, which leaves M1 the most drain
voltage at 1.08 V. A shunt-peaked load (RL and LL) holds the gain up at the
top of the band, and a source follower drives the 50 ohm output.

The bias generator holds two self-biased loops. The main loop is a
threshold-difference reference with start-up and power-down. The second is
a weak-inversion beta multiplier whose current is proportional to absolute
temperature over an rppd resistance. It feeds the follower's tail, because
the follower's gm at a fixed current moves only 8% over the corners while
the main loop's current falls at ss_hot, and it takes about 1 uA from the
main loop so that it cannot rest at zero. M1 is biased through a scaled
replica fed two thirds from the main loop and one third from the second
loop. The five inductors are lumped models with Q = 10 at 6.5 GHz (a fixed
series resistance of 2 pi 6.5 GHz L / 10), placed outside the core on its
pads.

.. image:: img/sparameters.png

.. image:: img/noise_figure.png

The plots are drawn by ``scripts/plots.tcl`` from the sign-off run on the
extracted core (``make plots``).

2. Ports
========

The core's ports are listed below. Each inductor terminal has a pad of its
own.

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
     - power-down, high is off, 1.2 V CMOS level
   * - RFIN
     - RF in
     - 50 ohm input, DC-blocked by C1
   * - RFOUT
     - RF out
     - 50 ohm output, DC-blocked by Cout
   * - LN1, X2
     - pads
     - L1 between LN1 and X2, Cp from X2 to VSS
   * - X2, VBG
     - pads
     - Lp between X2 and the bypassed gate bias VBG
   * - X2, GATE
     - pads
     - Lg between X2 and the gate of M1
   * - SRC
     - pad
     - Ls between the source of M1 and VSS
   * - LD, LR
     - pads
     - LL between the cascode drain and the lower end of RL

3. Electrical characteristics
=============================

The table gives each row of the specification at every corner. S-parameters
and noise figure are the worst over 3.1 to 10.6 GHz, K the least over 0.1 to
30 GHz. Noise figure is from .noise with the 50 ohm source referred to 290 K
at every temperature.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S21 (dB), least
     - at least 8
     - 9.98
     - 8.16
     - 9.08
     - 10.90
   * - S21 at 3.1 / 6.5 / 10.6 GHz (dB)
     -
     - 9.98 / 13.8 / 10.3
     - 8.22 / 11.8 / 8.16
     - 9.08 / 12.8 / 9.12
     - 10.9 / 15.1 / 11.5
   * - Noise figure (dB), greatest
     - at most 5.5
     - 4.30
     - 4.99
     - 3.61
     - 3.72
   * - Noise figure at 6.5 GHz (dB)
     - at most 3.5 at tt (stretch)
     - 2.67
     -
     -
     -
   * - S11 (dB), greatest
     - at most -6
     - -7.06
     - -6.98
     - -7.19
     - -6.94
   * - S22 (dB), greatest
     - at most -8
     - -9.11
     - -10.43
     - -11.44
     - -8.30
   * - Rollett K, least
     - above 1
     - 13.2
     - 18.1
     - 17.1
     - 10.3
   * - mu, least
     -
     - 1.03
     - 1.04
     - 1.05
     - 1.02
   * - Gain at 6.5 GHz, transient (dB)
     - at least 8
     - 13.67
     - 10.81
     - 11.94
     - 15.03
   * - Supply power (mW)
     - at most 16 at tt
     - 14.23
     - 11.44
     - 9.45
     - 17.15
   * - Cascode current (mA)
     -
     - 6.75
     - 5.96
     - 5.62
     - 7.73
   * - Power-down current (uA)
     -
     - 0.089
     - 0.23
     - 0.0056
     - 0.019

The power bench prints the supply power at every corner, and the limit
applies at tt. The ten mismatch samples at tt
give a least S21 of 9.38 to 10.19 dB, a greatest noise figure of 4.27 to
4.42 dB and a supply power of 12.91 to 14.82 mW. The drawn core alone
(``signoff run signoff/lna_core.toml``) gives the same noise figure at each
corner.

4. Bias generator
=================

The main reference current is set by the difference of the gate-source
voltages of a short device like M1 and a long one, across RREF (3.6 kohm),
about 50 uA at tt. The follower's loop carries about 17 uA in RFREF
(5.2 kohm) at tt. The startup bench ramps the supply from 0 V to its corner
value in 100 us with PD low and compares each loop's current at the end of
the ramp with the same circuit forced into its on-state. The table gives
both errors and the start-up branch's current once the bias runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Main loop error (%)
     - Follower loop error (%)
     - Start-up branch once running (% of reference)
   * - tt
     - 0.00011
     - 0.00001
     - 0.0004
   * - ss_hot
     - 0.00028
     - 0.00020
     - 0.0010
   * - ss_cold
     - 0.00005
     - 0.00002
     - 0.0000004
   * - ff_cold
     - 0.00005
     - 0.00005
     - 0.00004

With PD high the inverter turns the start-up off, pulls the PMOS mirror
gates of both loops to VDD, switches VCAS from VDD to VSS and pulls VBG,
NTAIL and the follower loop's NMOS gate to VSS. The whole amplifier then
draws the power-down current of Section 3, 6 us after PD rises. Leakage is
worst at ff, 1.32 V, 85 C, where the crossing run of Section 7 reads
2.9 uA, and that is the maximum this datasheet gives.

5. Layout
=========

The drawn core (``layout/lna_core.tcl``, built by ``make layout``) is
472 x 238 um. It holds the cascode, the follower, the bias generator, their
MIM capacitors, the ladder MIMs C1 and Cp, and a 20 um TopMetal2 pad for
each inductor terminal (LN1, X2 three times, VBG, GATE, SRC, LD, LR) and for
RFIN, RFOUT, VDD, VSS and PD.

.. image:: img/layout.png

M1 is one row of 155 fingers with its replica MREP at one end in the same
finger geometry and orientation. M2 sits directly below M1's centre, and M1's drain
strips and M2's source strips meet on one short Metal1 bar (D1). The two
devices do not share diffusion: the kit's generator draws each as a row of
its own, and D1 carries both drain junctions (see ``signoff/pending``). The PMOS mirrors of each loop are one interdigitated device with
dummies at both ends. The LD pad sits on Cc's top plate beside M2. Every
bypass and shunt MIM has its bottom plate on VSS. Extracted capacitance on
the signal nodes is given below.

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - To VSS (fF)
     - Largest coupling
   * - LD
     - 28
     - 5
     - D1, 14 fF
   * - GATE
     - 48
     - 25
     - SRC, 15 fF
   * - SRC
     - 92
     - 16
     - D1, 59 fF
   * - D1
     - 91
     - 7
     - SRC, 59 fF
   * - RFIN
     - 18
     - 14
     - LN1, 3 fF
   * - RFOUT
     - 48
     - 42
     - FS, 6 fF

These are from ``signoff extract signoff/lna_core.toml lna_core``
(capacitance only). Most of D1's capacitance couples to SRC through the
source strap over M1's drain strips; it costs 0.06 dB at 10.6 GHz (design
note 15).
The core passes the kit's DRC and LVS in ``signoff run
signoff/lna_core.toml``, and the project's own LU.b and wide-line spacing
scripts (``make rules``) find no violation.

6. Changes from the original design
===================================

The published design ("A systematic approach to CMOS ultra-wideband
low-noise amplifier design with LC ladder matching", Sections III to V) is a
0.13 um CMOS cascode on a 1 V supply. The table compares it with this
design and gives the reason for each change.

.. list-table::
   :header-rows: 1

   * - Item
     - Published design
     - This design
     - Reason
   * - Process and supply
     - 0.13 um CMOS, 1 V
     - SG13G2 sg13_lv MOS, 1.2 V (1.08 to 1.32 V)
     - the kit of this IP
   * - Input match
     - two-section L ladder (L1 0.8 nH, C1 0.235 pF, C2 0.641 pF, L2 4 nH)
     - third-order Chebyshev band-pass ladder, 3.0 to 11.0 GHz, 0.1 dB
       ripple: L1 1.026 nH, C1 0.748 pF, Lp 1.681 nH, Cp 0.457 pF,
       Lg 0.746 nH, Ls 0.28 nH, C3 0.748 pF
     - a synthesised ladder covers the whole band; the design band is wider
       than 3.1 to 10.6 GHz so that MIM spread and the VBG bypass keep both
       edges matched
   * - Input device
     - 120 um, Ls 0.8 nH
     - M1 310 um (155 fingers of 2 um), Ls 0.28 nH
     - sized from the gate impedance that the extracted M1 presents with its
       Miller capacitance, wiring and pad
   * - Cascode
     - cascode gate biased below VDD
     - VCAS switched to VDD, M2 84 um, 6.75 mA at tt
     - the most drain voltage on M1 at 1.08 V; fT of M1 sets the noise at
       10.6 GHz
   * - Load
     - RF choke of 3 nH
     - RL 30 um x 5 um rppd (about 45 ohm) with LL 2.45 nH (shunt peaking)
     - a resistive load holds the low band, the inductor the high band
   * - Output
     - source follower
     - source follower MF 70 um at 4.7 mA, tail from a PTAT loop
     - gm held inside the window between gain at ss_hot and S22 at ff_cold
   * - Inductors
     - ideal
     - Q = 10 at 6.5 GHz, fixed series resistance
     - on-chip inductor loss, which costs most at 3.1 GHz
   * - Power
     - 8.85 mW
     - 14.2 mW at tt
     - the loss of the inductors and the slow corner

7. Runs outside CI
==================

Three sweeps are made by ``make sweeps`` on the extracted core and recorded
in ``doc/records/``, misses included. The crossings (``make crossings``)
run sp, noise, power and startup at 14 combinations of the specification's
ranges that the four corners leave out: slow and cold at high supply, fast
and hot at either supply, each process with the opposite passives at both
temperatures, tt at both supply ends, and sf and fs. Ten mismatch samples
are run at ss_hot (``make mismatch``), and LL is swept by 20% each way at
the four corners (``make ll-sweep``). The figures are given below.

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
     - 10.20
     - 3.43
     - -7.57
     - -11.03
     - 0.429
     - 0.944
     - 0.00269
   * - ff, 1.08 V, 85 C, bcs
     - 9.01
     - 5.17
     - -6.42
     - -7.77 (missed)
     - 0.316
     - 0.706
     - 2.64
   * - ff, 1.32 V, 85 C, bcs
     - 10.21
     - 5.02
     - -6.64
     - -7.50 (missed)
     - 0.507
     - 0.893
     - 2.89
   * - ss, 1.08 V, 85 C, bcs
     - 7.63 (missed)
     - 5.42
     - -6.36
     - -8.72
     - 0.220
     - 0.716
     - 0.227
   * - ss, 1.08 V, -40 C, bcs
     - 8.87
     - 3.96
     - -6.61
     - -10.08
     - 0.204
     - 0.737
     - 0.0071
   * - ff, 1.32 V, 85 C, wcs
     - 8.90
     - 4.65
     - -7.28
     - -8.78
     - 0.534
     - 0.896
     - 2.83
   * - ff, 1.32 V, -40 C, wcs
     - 10.10
     - 3.40
     - -7.46
     - -9.86
     - 0.518
     - 0.934
     - 0.0186
   * - ff, 1.08 V, 85 C, wcs
     - 8.27
     - 4.82
     - -7.03
     - -9.23
     - 0.342
     - 0.711
     - 2.58
   * - tt, 1.08 V, 27 C
     - 9.26
     - 4.40
     - -6.88
     - -9.43
     - 0.275
     - 0.726
     - 0.0862
   * - tt, 1.32 V, 27 C
     - 10.47
     - 4.25
     - -7.17
     - -8.84
     - 0.473
     - 0.923
     - 0.0918
   * - sf, 1.08 V, 85 C
     - 8.43
     - 5.07
     - -6.75
     - -9.13
     - 0.255
     - 0.709
     - 0.451
   * - fs, 1.08 V, 85 C
     - 8.84
     - 5.00
     - -6.76
     - -8.86
     - 0.310
     - 0.718
     - 1.46
   * - sf, 1.32 V, -40 C
     - 10.66
     - 3.54
     - -7.37
     - -9.75
     - 0.434
     - 0.930
     - 0.00478
   * - fs, 1.32 V, -40 C
     - 10.66
     - 3.54
     - -7.25
     - -9.45
     - 0.485
     - 0.938
     - 0.0122

The misses stand in ``signoff/pending`` with their analysis in design note
14. The ten mismatch samples at ss_hot (``make mismatch``) give a least S21
of 7.84 to 8.21 dB, one sample of ten below 8 dB, a greatest noise figure
of 4.96 to 5.09 dB and a supply power of 10.47 to 11.89 mW. With LL 20%
below or above its 2.45 nH (``make ll-sweep``), S21 at ss_hot is 7.11 dB
and 7.42 dB and at ss_cold 7.95 dB and 8.31 dB, so LL must be held well
within 20%; noise figure, S11, S22 and K stay met.

8. What was and was not run
===========================

The sign-off runs cover every row above on the extracted core. The
Verilog-A model with its S21 comparison and two-tone IIP3 is not built, so
rows model_s21 and iip3 stand in ``signoff/pending``, and no linearity
figure is given. Crossing misses stand there too.
