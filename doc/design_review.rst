.. ============================================================================
.. design_review.rst    Findings of the design review and their cover
.. ============================================================================

==============
Design review
==============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases by hand and with small nodal models of the ladder.
A second review read the plan and the specification again and added case S1.
The first circuit was then measured by a review of its own (cases C1 to C8),
and the change of design that followed (design note 13) was read by one more
reviewer, given only the specification and the changed plan, whose cases are
D1 to D7. The table below gives each finding, its severity, the fix and the
test or run that covers it, with what that run showed. Figures are from the
schematic with estimated wire loads, from ``signoff run signoff/lna.toml``
unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - R1
     - S11 of -5.3 dB at 3.1 GHz at ff_cold (MIM 0.9x) for a ladder
       synthesised on 3.1 to 10.6 GHz with Q = 10 inductors and the VBG
       bypass.
     - high
     - Ladder synthesised over a design band wider than the specification's
       (``scripts/ladder.tcl``), now 3.0 to 11.0 GHz with 0.1 dB ripple and
       Ls of 0.28 nH, which matched this M1 better than 2.8 to 11.0 GHz with
       0.5 dB (design note 6). M1 sized from the gate impedance that it
       presents, not from Cgs alone (design notes 1 and 15).
     - sp bench, row s11_band at every corner: -7.06 dB at tt, -6.98 dB at
       ss_hot, -7.19 dB at ss_cold and -6.94 dB at ff_cold, met. At the
       crossings (``make crossings``) S11 is -6.37 dB at worst (ss with bcs
       passives at 85 C), met.
   * - R2
     - NF of 5.6 to 5.9 dB at 3.1 GHz at tt and ss_hot, from the loss of Lp.
     - high
     - The wider design band raises Lp to 1.93 nH. NF budgeted at both band
       edges.
     - noise bench, row nf_band: 4.30 dB at tt and 4.99 dB at ss_hot, met;
       5.42 dB at worst over the crossings. Each element's share of F - 1 at 3.1 GHz is
       printed, Lp's being the largest.
   * - R3
     - NF of 5.7 to 6.4 dB at 10.6 GHz at ss_hot, from internal noise at
       85 C and the back end growing as 1/Gm^2.
     - high
     - Cascode at 9 mA in the plan, 6.75 mA after the change of design
       (design note 13), M2 narrower than M1, shares budgeted at ss_hot.
     - noise bench at ss_hot prints each device's share at 10.6 GHz; nf_band
       is 4.99 dB at ss_hot, met. The cascode runs 6.75 mA at tt and 5.96 mA
       at ss_hot.
   * - R4
     - S21 of 7.5 to 7.9 dB at 10.6 GHz at ss_hot with 180 to 230 fF at LD,
       and S22 of -7.6 dB with a 2 nH load.
     - high
     - C_LD budgeted from device sizes, LL chosen with the follower's gm
       against S22.
     - sp bench, rows s21_band and s22_band, met at every corner after the
       change of design (design notes 13 and 15): S21 8.16 dB and S22
       -8.30 dB at worst. ``make ll-sweep`` (doc/records/ll_sweep.md) moves
       LL by 20% each way; S21 at ss_hot then falls below 8 dB, so the
       inductor's tolerance stands in ``signoff/pending``.
   * - R5
     - The model misses the LD capacitance and the follower's rising output
       impedance, 2 to 6 dB off the transistors.
     - high
     - The model carries the cascode's output admittance and the follower's
       input admittance and output impedance, fitted from block runs.
     - Model bench, row model_s21 of ``signoff run signoff/lna.toml`` on the
       extracted core: the model holds the admittance matrix of the core's
       pins with D1 and the follower's gate and source as nodes, fitted at
       each corner, and its S21 is within 0.10 to 0.12 dB of the
       transistors at tt, ss_hot, ss_cold and ff_cold. The planted fault
       ladder_swapped (Lp and Lg swapped in the top level) is caught by
       model_s21 at every corner (5.3 to 6.4 dB).
   * - R6
     - A missing start-up, or one stuck on, and a dead mismatch sample, all
       read as passes.
     - high
     - The startup bench compares the slow ramp with a run forced into the
       on-state and prints nothing when that run carries under 1 uA. A
       second row holds the start-up branch off once running. The power
       bench prints no power under half the cascode's design current.
     - Planted faults ``startup_kick_on_pd`` and ``startup_held_on`` in
       ``signoff/lna.toml``, patched into schematic and layout alike and
       caught on the extracted core by the rows startup (99.9997% at
       ss_cold) and startup_release (86 to 142%). In the first circuit the
       power bench was run once on each patched copy: with the start-up
       removed it withheld
       power_mw at tt, ss_cold and ff_cold (cascode current under 1 uA), and
       with it held on the cascode carried 18.7 mA and the power was
       32.6 mW at tt (design note 10).
   * - R7
     - Constant-gm current rises 25 to 29% at ss_hot and almost doubles at
       the crossing of slow transistors with low-resistance rppd at 85 C,
       pushing M1 and M2 out of saturation.
     - medium at ss_hot, high at the crossing
     - RL + R(LL) at most 50 ohm. The rise to be derived from the kit's
       models.
     - power bench prints the cascode current, V(LD) and M1's drain at every
       corner, held by the design's own rows m1_drain (at least 0.2 V) and
       ld_headroom (at least 0.45 V). The cascode carries 6.75 mA at tt,
       5.96 mA at ss_hot, 5.62 mA at ss_cold and 7.73 mA at ff_cold, and
       8.28 mA at most over the crossings. M1's drain is 0.228 V and LD
       0.72 V at worst over the corners, and 0.204 V and 0.706 V over the
       crossings (``make crossings``), all met.
   * - R8
     - A tone through the 100 us ramp needs about 26 million time steps.
     - medium
     - The tran bench powers up in 1 us, releases PD at 1.2 us and starts
       the tone at 3 us, once the bias has settled (design note 19). The
       slow ramp is the startup bench's alone.
     - tran bench prints its analysis time: 20 s a corner on the schematic
       with a 100 ps step limit (design note 11), 260 s at tt on the
       extracted core with a 1 ns limit (design note 19). The CI time is
       given in the README.
   * - R9
     - No configuration runs DRC, LVS and extraction, so every row is judged
       on the schematic.
     - medium
     - lna_core gets its layout key and a kind analog configuration once
       drawn.
     - ``signoff run signoff/lna_core.toml``: DRC, LVS and extraction pass
       and nf_band_drawn is met (4.99 dB at worst). ``signoff/lna.toml``
       lists lna_core with its layout, so every row there runs on the
       extracted core.
   * - S1
     - A signed start-up error of -100% (bias left off after the slow ramp)
       passes a row that has only an upper limit, and a kick current divided
       by a dead reference reads near 0%.
     - high
     - iref_error_pct and kick_pct are absolute values, both divided by the
       forced run's reference current. The planted start-up slip leaves the
       bias off after the slow ramp.
     - startup bench computes 100 abs(I_ramp - I_forced) / I_forced and
       100 abs(I_kick) / I_forced. The fault ``startup_kick_on_pd`` leaves the
       reference off at ss_cold, where it reads 99.9997%. At the other
       corners leakage starts the loop within the 100 us ramp, so they alone
       would not catch it.
   * - C1
     - S21 of 6.91 dB at ss_hot in the first circuit: M1 at the edge of
       triode, follower loss of 7.4 dB, 187 fF at LD.
     - high
     - A change of design (design notes 13 and 15): VCAS tied to VDD, the
       current split 6.75 mA / 4.7 mA, M2 at 84 um, Cc at 1.4 pF, a follower
       bias of its own, a compact LD in the layout.
     - sp bench on the extracted core, row s21_band: 9.98 dB at tt, 8.16 dB
       at ss_hot, 9.08 dB at ss_cold, 10.90 dB at ff_cold, met. power bench,
       row m1_drain: 0.247 V at ss_hot and 0.228 V at ss_cold, met.
   * - C2
     - MIM bottom plates that cap_cmim leaves out: about 20 fF at LD from Cc.
     - high
     - Every signal-path MIM's plate is in the estimate of the undrawn
       schematic (``spice/wire_loads_estimated.spice``); Cc's plate faces the
       follower's gate and is 10 fF at 1.4 pF; bypass and shunt MIMs have
       their plate on VSS.
     - ``signoff sim`` at the four corners with the plates added to the first
       circuit: 5.38 dB at ss_hot (design note 12). The drawn core is
       extracted with its plates, and every row runs on that extraction.
   * - C3
     - Rows missed at crossings of the specification's ranges.
     - high
     - Crossings run with ``make crossings`` (``sweeps/crossings.toml``,
       14 crossings); misses listed in ``signoff/pending``.
     - ``doc/records/crossings.md``, extracted core: S21 7.63 dB at ss with
       bcs passives and 85 C, S22 -7.50 dB at ff, 1.32 V, 85 C and -7.77 dB
       at 1.08 V, listed in ``signoff/pending``. M1's drain, 0.195 V at ss
       with bcs passives and -40 C in the first crossing run, was mended
       (design note 14) and is 0.204 V.
   * - C4
     - Power-down current understated at the CI corners.
     - medium
     - The datasheet gives the current at ff, 1.32 V, 85 C.
     - ``make crossings``, power bench at ff_hot_hv: 2.89 uA (0.089 uA at tt,
       0.23 uA at ss_hot, 0.0056 uA at ss_cold, 0.019 uA at ff_cold in the
       sign-off run), extracted core.
   * - C5
     - A smaller M1 fails S11 at 3.1 GHz.
     - information
     - M1 kept near the ladder's C3: 310 um once the extracted gate
       capacitance was known (design note 15).
     - none
   * - C6
     - IIP3 and P1dB of the transistors for the model's comparison.
     - information
     - The model's two-tone run uses -35 dBm a tone or less.
     - Model bench, tones of -40 and -35 dBm: IIP3 -8.95 dBm at tt (-7.31 to
       -10.66 dBm over the corners), IM3 slope 3.00. ``make linearity`` on
       the extracted core at tt, with the tones after the bias has settled:
       IIP3 -9.13 and -9.22 dBm at -40 and -35 dBm a tone, IM3 slope 3.03,
       input P1dB -17.74 dBm. A copy of that run with the tones at 2 us,
       before the bias settles, made once and not kept, read -10.2 dBm,
       close to the review's -10.4 dBm.
   * - C7
     - The follower's bias followed M1's threshold; constant gm needs 22%
       more current at ss_hot.
     - high
     - The tail comes from a PTAT loop (MFREF1, MFREF8, RFREF). At a fixed
       current the follower's gm moves only 8% over the corners.
     - sp bench at every corner: S22 -8.30 dB at ff_cold, met. The PTAT law
       overshoots at fast and hot crossings (case D1).
   * - C8
     - The last half decibel needs a compact LD and the extraction fed back.
     - high
     - Pads at 5 fF and LD wiring at 10 fF in the estimate; the drawn core
       keeps M2's drain, Cc and the LD pad side by side.
     - ``signoff run signoff/lna.toml`` on the extracted core: the first
       drawn version gave 7.99 dB at ss_hot; LD extracts to 29 fF, D1 to
       94 fF. Retuned on the extraction to 8.16 dB (design note 15).
   * - D1
     - S22 at fast corners: the PTAT loop gives the follower 7.1 mA at ff,
       1.32 V, 85 C, bcs (-6.9 dB in the reviewer's deck); a flat current
       fails ff_cold instead.
     - high
     - Not mended. A series rppd at the output cured S22 but cost 0.6 dB of
       S21 at every corner (``signoff sim``, sp at seven corners, 5 ohm:
       7.46 dB at ss_hot).
     - ``make crossings``: S22 -7.50 dB at ff_hot_hv, listed in
       ``signoff/pending``.
   * - D2
     - The follower current falls to 2.8 mA at ss, -40 C, costing 0.7 dB.
     - medium
     - Accepted: ss_cold keeps its margin.
     - sp bench at ss_cold: 9.08 dB, met.
   * - D3
     - RL, 30 um wide, is 45.7 ohm, not the plan's 38 ohm.
     - medium
     - The plan's figure was wrong; 45 ohm is the value chosen (design note
       13), and LD stays at 0.70 V or more.
     - power bench, row ld_headroom: 0.72 V at worst (ss_hot), met.
   * - D4
     - M2 close to triode at ff, 85 C, wcs passives (13 mV of margin in the
       reviewer's deck).
     - medium
     - Not changed. S21 is met at that crossing.
     - ``make crossings`` at ff_wcs_hot: S21 8.90 dB, LD 0.90 V, met. No row
       reads M2's margin, because device values are not probed on the
       extracted netlist.
   * - D5
     - M1's drain under 0.2 V at ss, -40 C with a higher cascode current.
     - medium
     - M2 at 84 um with a third of the replica current from the PTAT loop
       (design note 14).
     - Row m1_drain: 0.228 V at ss_cold, met; 0.204 V at ss with bcs
       passives at -40 C (``make crossings``), met.
   * - D6
     - The single-finger tail diode MTAIL gives 3.2% sigma of tail current.
     - low
     - Not changed.
     - Ten mismatch samples at tt on the extracted core: S21 9.38 dB least,
       power 14.82 mW at most, met. At ss_hot (``make mismatch``) one sample
       of ten gives 7.84 dB, listed in ``signoff/pending``.
   * - D7
     - Power-down current decays slowly without a pull-down on NTAIL.
     - low
     - MOFFT pulls NTAIL to VSS in power-down (present in the design, not in
       the changed plan).
     - power bench reads the supply current 6 us after PD rises: 0.089 uA at
       tt on the extracted core.
   * - E3
     - The planted fault ``ladder_swapped`` leaves every figure of the model
       unchanged (S21 at 6.5 GHz 13.77 dB, IIP3 -8.95 dBm at tt), because
       the model deck restated the five inductors of lna_top in a copy of
       its own. The fault was caught only through that copy.
     - high
     - The model deck includes ``spice/lna_top.spice`` itself, with the
       fitted model as its ``lna_core``. The model's fault is now the slip
       ``ls_takes_ll`` (Ls takes the value of LL in lna_top), caught by the
       design row ``model_gain_6g5`` on the model's S21 at 6.5 GHz.
       ``ladder_swapped`` stays, caught by ``s21_band``.
     - ``signoff sim signoff/lna.toml model --corner tt,ss_hot,ss_cold,ff_cold
       --samples 0`` on the extracted core: the model's S21 at 6.5 GHz is
       13.77, 11.68, 12.76 and 15.06 dB, and with ``ls_takes_ll`` applied
       6.40, 4.89, 5.38 and 7.43 dB, below 8 dB at every corner. With
       ``ladder_swapped`` the model and the transistors fall together (the
       model's S21 at 6.5 GHz 10.28 dB at tt, difference 0.10 dB), and the
       sp bench gives a least S21 of 2.79 dB at ss_hot.
