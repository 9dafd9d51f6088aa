.. ============================================================================
.. datasheet.rst    UWB low-noise amplifier on SG13G2
.. ============================================================================

==========================================================
UWB low-noise amplifier, 3.1 to 10.6 GHz, IHP SG13G2
==========================================================

Every figure in this datasheet is from the schematic (the core is not drawn
yet), made by ``signoff run signoff/lna.toml`` at the corners of the locked
limits: tt (1.2 V, 27 C), ss_hot (ss, 1.08 V, 85 C, passives wcs), ss_cold
(ss, 1.08 V, -40 C, wcs) and ff_cold (ff, 1.32 V, -40 C, bcs). Ten mismatch
samples are run at tt.

1. Description
==============

The amplifier is a single-stage NMOS cascode with inductive source
degeneration. A third-order Chebyshev band-pass ladder matches its input over
the band, and the gate-source capacitance of M1 with Lg and Ls forms the
ladder's last resonator. The gate is biased through Lg and Lp from VBG, so no
resistor or blocking capacitor sits at the gate. A shunt-peaked load (RL and
LL) holds the gain up at the top of the band, and a source follower drives
the 50 ohm output. The bias generator is a threshold-difference reference
with start-up and power-down. It feeds M1 through a scaled replica, the
cascode gate VCAS from a diode stack and the follower's tail through NTAIL.
The five inductors are lumped models with Q = 10 at 6.5 GHz (a fixed series
resistance of 2 pi 6.5 GHz L / 10), placed outside the core on its pads.

.. image:: img/sparameters.png

.. image:: img/noise_figure.png

The plots are drawn by ``scripts/plots.tcl`` from the sign-off run.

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
     - 9.50
     - 6.91
     - 8.59
     - 11.05
   * - S21 at 3.1 / 6.5 / 10.6 GHz (dB)
     -
     - 9.61 / 15.01 / 9.50
     - 7.23 / 12.40 / 6.91
     - 8.96 / 14.11 / 8.59
     - 11.05 / 16.75 / 11.43
   * - Noise figure (dB), greatest
     - at most 5.5
     - 4.19
     - 4.95
     - 3.51
     - 3.60
   * - Noise figure at 6.5 GHz (dB)
     - at most 3.5 at tt (stretch)
     - 2.34
     - 3.24
     - 2.16
     - 1.70
   * - S11 (dB), greatest
     - at most -6
     - -7.05
     - -6.54
     - -6.81
     - -7.28
   * - S22 (dB), greatest
     - at most -8
     - -11.75
     - -13.15
     - -12.08
     - -9.29
   * - Rollett K, least
     - above 1
     - 10.6
     - 15.1
     - 13.3
     - 7.7
   * - Gain at 6.5 GHz, transient (dB)
     - at least 8
     - 14.94
     - 12.34
     - 14.06
     - 16.68
   * - Supply power (mW)
     - at most 16 at tt
     - 15.09
     - 11.36
     - 12.22
     - 20.08
   * - Cascode current (mA)
     -
     - 8.67
     - 7.38
     - 7.93
     - 10.36
   * - Power-down current (uA)
     -
     - 0.019
     - 0.052
     - 0.0007
     - 0.0036

The ten mismatch samples at tt give a least S21 of 9.31 to 9.62 dB, a
greatest noise figure of 4.17 to 4.23 dB and a supply power of 14.23 to
15.59 mW. S21 misses its limit at ss_hot, where it is worst at 10.6 GHz.
That row stands open in ``signoff/pending`` with the three attempts recorded
in the design notes.

4. Bias generator
=================

The reference current is set by the difference of the gate-source voltages
of a short device like M1 and a long one, across RREF (3.6 kohm), about
50 uA at tt. The table gives the voltage across RREF from the startup bench,
where the supply rises from 0 V to its corner value in 100 us with PD low,
and the error of the reference at the end of that ramp against the same
circuit forced into its on-state.

.. list-table::
   :header-rows: 1

   * - Corner
     - Voltage across RREF (mV)
     - Error after the ramp (%)
     - Start-up branch once running (% of reference)
   * - tt
     - 180.3
     - 0.00006
     - 0.0004
   * - ss_hot
     - 176.6
     - 0.0002
     - 0.0010
   * - ss_cold
     - 191.2
     - 0.00005
     - 0.0000004
   * - ff_cold
     - 187.9
     - 0.0002
     - 0.00004

With PD high the inverter turns the start-up off, pulls the PMOS mirror
gates to VDD and pulls VBG, VCAS and NTAIL to VSS. The whole amplifier then
draws the power-down current given in Section 3.

5. Changes from the original design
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
       Lg 0.726 nH, Ls 0.30 nH, C3 0.748 pF
     - a synthesised ladder covers the whole band; the design band is wider
       than 3.1 to 10.6 GHz so that MIM spread and the VBG bypass keep both
       edges matched
   * - Input device
     - 120 um, Ls 0.8 nH
     - M1 320 um (160 fingers of 2 um), Ls 0.30 nH
     - sized from the gate impedance that M1 presents with its Miller
       capacitance, wiring and pad
   * - Cascode current
     - 3.92 mA
     - 8.7 mA at tt
     - fT of M1 at the slow corner, which sets the noise at 10.6 GHz
   * - Load
     - RF choke of 3 nH
     - RL 34 ohm with LL 2.3 nH (shunt peaking)
     - a resistive load holds the low band, the inductor the high band
   * - Output
     - source follower
     - source follower MF 70 um at 3.75 mA
     - unchanged in kind, sized for gain into 50 ohm
   * - Inductors
     - ideal
     - Q = 10 at 6.5 GHz, fixed series resistance
     - on-chip inductor loss, which costs most at 3.1 GHz
   * - Power
     - 8.85 mW
     - 15.1 mW at tt
     - the loss of the inductors and the slow corner

6. What was and was not run
===========================

The sign-off run covers every row above on the schematic. Not run yet: the
drawn core with its DRC, LVS and extraction (every figure is from the
schematic), the Verilog-A model with its S21 comparison and two-tone IIP3,
the runs at the crossings of the corner ranges, and the sweep of LL by 20%.
