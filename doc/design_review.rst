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
D1 to D7. The drawn core was then reviewed as a layout, an extraction and a
model (cases E1 to E9), the band-group plan was measured (cases V1 to V5),
and the redrawn core was measured at conditions outside the records (cases
F1 to F9). The table below gives each finding, its severity, the fix and the
test or run that covers it, with what that run showed. Figures are from the
extracted layout of the drawn core, from ``signoff run signoff/lna.toml``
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
       (``scripts/ladder.tcl``), now 2.8 to 11.0 GHz with 0.02 dB ripple,
       Ls of 0.26 nH and the gate loop resonating the gate's 0.62 pF at the
       ladder's centre (design notes 6, 23 and 24). M1 sized from the gate
       impedance that it presents, not from Cgs alone (design notes 1 and
       15).
     - sp bench, row s11_band at every corner: -7.94 dB at tt, -7.76 dB at
       ss_hot, -8.02 dB at ss_cold, -7.94 dB at ff_cold, -7.27 dB at
       ss_bcs_hot and -7.30 dB at ff_hot_lv, met. At the crossings (``make
       crossings``) S11 is -7.31 dB at worst (tt, 1.08 V, 85 C, bcs), met.
   * - R2
     - NF of 5.6 to 5.9 dB at 3.1 GHz at tt and ss_hot, from the loss of Lp.
     - high
     - The wider design band raises Lp to 1.85 nH. NF budgeted at both band
       edges.
     - noise bench, row nf_band: 3.45 dB at tt and 4.52 dB at ss_hot, met;
       4.39 dB at ss_bcs_hot and 4.59 dB at worst over the crossings. Each
       element's share of F - 1 at 3.1 GHz is printed, Lp's being the
       largest.
   * - R3
     - NF of 5.7 to 6.4 dB at 10.6 GHz at ss_hot, from internal noise at
       85 C and the back end growing as 1/Gm^2.
     - high
     - Cascode at 9 mA in the plan, 6.75 mA after the change of design
       (design note 13), M2 narrower than M1, shares budgeted at ss_hot.
     - noise bench at ss_hot prints each device's share at 10.6 GHz; nf_band
       is 4.52 dB at ss_hot, met. The cascode runs 6.67 mA at tt and 5.88 mA
       at ss_hot.
   * - R4
     - S21 of 7.5 to 7.9 dB at 10.6 GHz at ss_hot with 180 to 230 fF at LD,
       and S22 of -7.6 dB with a 2 nH load.
     - high
     - C_LD budgeted from device sizes, LL chosen with the follower's gm
       against S22.
     - sp bench, rows s21_band and s22_band, met at every corner after the
       change of design and the redrawn cascode (design notes 13, 15 and 22
       to 26): S21 8.66 dB and S22 -9.12 dB at worst. ``make ll-sweep``
       (doc/records/ll_sweep.md) moves LL by 20% each way, and S21 at ss_hot
       then falls to 7.86 dB; ``make inductor-sweep`` holds every row with
       any one inductor 10% off at the six corners (S21 8.15 dB at worst,
       LL at 0.9 times at ss_bcs_hot).
   * - R5
     - The model misses the LD capacitance and the follower's rising output
       impedance, 2 to 6 dB off the transistors.
     - high
     - The model carries the cascode's output admittance and the follower's
       input admittance and output impedance, fitted from block runs.
     - Model bench, row model_s21 of ``signoff run signoff/lna.toml`` on the
       extracted core: the model holds the admittance matrix of the core's
       pins with D1 and the follower's gate and source as nodes, fitted at
       each corner, and its S21 is within 0.11 dB of the transistors at
       every corner. The planted fault ``ls_takes_ll`` (Ls given LL's value
       in the top level) is caught through the model's S21 at 6.5 GHz, row
       model_gain_6g5, at every corner (4.84 to 7.39 dB), case E3.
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
       ss_cold) and startup_release (78 to 142%). The layout script reads
       its nets from the schematic, so the patches touch the schematic
       alone. In the first circuit the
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
       ld_headroom (at least 0.45 V). The cascode carries 6.67 mA at tt,
       5.88 mA at ss_hot, 5.57 mA at ss_cold, 7.66 mA at ff_cold,
       6.96 mA at ss_bcs_hot and 7.15 mA at ff_hot_lv, and 8.17 mA at most
       over the crossings. M1's drain is 0.222 V and LD 0.708 V at worst
       over the corners, and 0.205 V and 0.711 V over the crossings
       (``make crossings``), all met (case F3).
   * - R8
     - A tone through the 100 us ramp needs about 26 million time steps.
     - medium
     - The tran bench powers up in 1 us, releases PD at 1.2 us and starts
       the tone at 3 us, once the bias has settled (design note 19). The
       slow ramp is the startup bench's alone.
     - tran bench prints its analysis time: 20 s a corner on the schematic
       with a 100 ps step limit (design note 11), about 260 s at tt on the
       extracted core with a 1 ns limit (design note 19). The CI time is
       given in the README.
   * - R9
     - No configuration runs DRC, LVS and extraction, so every row is judged
       on the schematic.
     - medium
     - lna_core gets its layout key and a kind analog configuration once
       drawn.
     - ``signoff run signoff/lna_core.toml``: DRC, LVS and extraction pass
       and nf_band_drawn is met (4.52 dB at worst). ``signoff/lna.toml``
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
     - sp bench on the extracted core, row s21_band: 10.61 dB at tt,
       8.66 dB at ss_hot, 9.43 dB at ss_cold, 11.71 dB at ff_cold, met.
       power bench, row m1_drain: 0.249 V at ss_hot and 0.230 V at ss_cold,
       met.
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
     - Crossings run with ``make crossings`` (``sweeps/crossings.toml``);
       the thinnest crossings are kept as the corners ss_bcs_hot (S21 and
       S11) and ff_hot_lv (S22) of ``signoff/lna.toml``.
     - ``doc/records/crossings.md``, extracted core: every row met at the
       sixteen crossings (S21 8.51 dB, S11 -7.31 dB, S22 -8.72 dB, NF
       4.59 dB at worst; the power row applies at tt), and at ss_bcs_hot
       S21 is 8.79 dB (7.63 dB before design note 23). M1's drain, 0.195 V
       at ss with bcs passives and -40 C in the first crossing run, was
       mended (design note 14) and is 0.205 V.
   * - C4
     - Power-down current understated at the CI corners.
     - medium
     - The datasheet gives the current at ff, 1.32 V, 85 C.
     - ``make crossings``, power bench at ff_hot_hv: 2.81 uA (0.098 uA at
       tt, 0.24 uA at ss_hot, 0.0097 uA at ss_cold, 0.024 uA at ff_cold and
       2.57 uA at ff_hot_lv in the sign-off run), extracted core.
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
     - Model bench, tones of -40 and -35 dBm: IIP3 -9.53 dBm at tt (-7.89 to
       -11.25 dBm over the corners), IM3 slope 3.00. ``make linearity`` on
       the extracted core at tt, with the tones after the bias has settled:
       IIP3 -9.63 and -9.71 dBm at -40 and -35 dBm a tone, IM3 slope 3.02,
       input P1dB -18.32 dBm. On the first drawn core, a copy of that run
       with the tones at 2 us, before the bias settles, made once and not
       kept, read -10.2 dBm, close to the review's -10.4 dBm.
   * - C7
     - The follower's bias followed M1's threshold; constant gm needs 22%
       more current at ss_hot.
     - high
     - The tail comes from a PTAT loop (MFREF1, MFREF8, RFREF). At a fixed
       current the follower's gm moves only 8% over the corners.
     - sp bench at every corner: S22 -9.74 dB at ff_cold and -9.12 dB at
       ff_hot_lv, met. The PTAT law overshoots at fast and hot crossings
       (cases D1 and F1).
   * - C8
     - The last half decibel needs a compact LD and the extraction fed back.
     - high
     - Pads at 5 fF and LD wiring at 10 fF in the estimate; the drawn core
       keeps M2's drain, Cc and the LD pad side by side.
     - ``signoff run signoff/lna.toml`` on the extracted core: the first
       drawn version gave 7.99 dB at ss_hot; LD extracted to 29 fF, D1 to
       94 fF. Retuned on the extraction to 8.16 dB (design note 15), then
       drawn again with LD at 16 fF and retuned to 8.55 dB (design notes 22
       and 23); 8.66 dB after the layout repairs of case F6 to F8 and
       MTAIL's wider fingers (design note 26).
   * - D1
     - S22 at fast corners: the PTAT loop gives the follower 7.1 mA at ff,
       1.32 V, 85 C, bcs (-6.9 dB in the reviewer's deck); a flat current
       fails ff_cold instead.
     - high
     - A series rppd at the output cured S22 but cost 0.6 dB of S21 at every
       corner (``signoff sim``, sp at seven corners, 5 ohm: 7.46 dB at
       ss_hot), and was not kept. Once LD and FG were lighter, MT went from
       54 to 48 fingers, 11% less current everywhere (design note 23).
     - ``make crossings``: S22 -8.72 dB at ff_hot_hv; sign-off run: -9.12 dB
       at ff_hot_lv, now a corner, met (case F1).
   * - D2
     - The follower current falls to 2.8 mA at ss, -40 C, costing 0.7 dB.
     - medium
     - Accepted: ss_cold keeps its margin.
     - sp bench at ss_cold: 9.43 dB, met.
   * - D3
     - RL, 30 um wide, is 45.7 ohm, not the plan's 38 ohm.
     - medium
     - The plan's figure was wrong; 45 ohm is the value chosen (design note
       13), and LD stays at 0.70 V or more.
     - power bench, row ld_headroom: 0.708 V at worst (ff_hot_lv), met.
   * - D4
     - M2 close to triode at ff, 85 C, wcs passives (13 mV of margin in the
       reviewer's deck).
     - medium
     - Not changed. S21 is met at that crossing.
     - ``make crossings`` at ff_wcs_hot: S21 9.25 dB, LD 0.90 V, met. No row
       reads M2's margin, because device values are not probed on the
       extracted netlist.
   * - D5
     - M1's drain under 0.2 V at ss, -40 C with a higher cascode current.
     - medium
     - M2 at 84 um with a third of the replica current from the PTAT loop
       (design note 14).
     - Row m1_drain: 0.230 V at ss_cold, met; 0.205 V at ss with bcs
       passives at -40 C (``make crossings``), met.
   * - D6
     - The single-finger tail diode MTAIL gives 3.2% sigma of tail current.
     - low
     - MTAIL in two fingers of 2.1 um, MPTAIL twice as wide (design notes
       24 and 26, case F1).
     - Ten mismatch samples at tt on the extracted core: S21 10.42 dB least,
       power 13.74 mW at most, met. Twenty samples each (``make
       mismatch-all``): S21 8.52 dB least at ss_hot, S22 -8.91 dB at worst
       at ff_hot_lv, met.
   * - D7
     - Power-down current decays slowly without a pull-down on NTAIL.
     - low
     - MOFFT pulls NTAIL to VSS in power-down (present in the design, not in
       the changed plan).
     - power bench reads the supply current 6 us after PD rises: 0.098 uA at
       tt on the extracted core.
   * - E1
     - At ss, 1.08 V, 85 C with the resistor and capacitor corners apart,
       S21 7.93 dB (res bcs, cap wcs) and 7.92 dB with NF 5.45 dB (res
       wcs, cap bcs); neither case was in the crossing record.
     - high
     - Both cases join ``sweeps/crossings.toml``, and the margin of E8 lifts
       them.
     - ``make crossings``, extracted core: S21 8.89 and 8.51 dB, NF 4.33
       and 4.59 dB, S11 -7.54 and -7.49 dB, met.
   * - E2
     - Mismatch at ss_hot: 4 of 70 samples under 8 dB over three seeds,
       standard deviation 0.08 dB, against 1 of 10 in the record.
     - high
     - Margin (E8); ``make mismatch`` runs 20 samples at ss_hot.
     - ``make mismatch`` (doc/records/mismatch_ss_hot.md): S21 8.52 to
       8.77 dB over 20 samples at ss_hot, NF 4.50 to 4.60 dB, met. Other
       seeds were not run.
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
     - Sign-off run on the extracted core: the model's S21 at 6.5 GHz is
       13.93, 11.99, 12.93, 15.17, 12.63 and 13.00 dB at tt, ss_hot,
       ss_cold, ff_cold, ss_bcs_hot and ff_hot_lv, and in the fault run of
       ``ls_takes_ll`` 5.20 to 7.77 dB, below 8 dB at every corner. With
       ``ladder_swapped`` the model and the transistors fall together, and
       s21_band reads 5.52 to 8.63 dB, below 8 dB at five of the six
       corners.
   * - E4
     - Floorplan: SRC 279 um from the only VSS pad and X2 281 um from GATE,
       so the wiring to Ls and Lg would be as large as Ls itself.
     - high
     - The pads of each inductor are neighbours: VSS beside SRC, X2 beside
       GATE, VBG and LN1 beside X2, and LR beside LD (datasheet, Section
       4.1), the VBG filter beside its pad.
     - Drawn core (``make layout``): every pair 25.0 um apart centre to
       centre, LD to LR 30.3 um (read from the GDS with KLayout); DRC, LVS and extraction pass in
       ``signoff run signoff/lna_core.toml``.
   * - E5
     - No tie ring around M1 and M2; MREP without dummies, 8.75 um from
       M1's row; PMOS mirrors interdigitated with centroids 1.76 and 4.8 um
       apart; MPREPF's odd finger drawn apart.
     - medium
     - A closed substrate-tie ring around MREP, M1 and M2; MREP in M1's row
       with a dummy finger each side; each mirror's right half mirrors its
       left, so every device's centroid is the middle; MPREPF 24 fingers.
     - DRC and LVS of the drawn core pass, ``make rules`` finds no LU.b
       violation, and the mismatch runs of Section 9 of the datasheet pass.
       Matching was not measured apart from those runs.
   * - E6
     - The datasheet said every bypass MIM has its plate on VSS (CPGATE's
       is on VDD) and called the 79 um D1 bar short.
     - low
     - Both sentences corrected (datasheet, Section 5).
     - reading
   * - E7
     - ``make`` on a clean clone printed no figure and exited 0, because
       the benches target did not build the layout; the sweeps had the same
       gap.
     - high
     - The benches and every sweep build the drawn core, and ``make`` fails,
       naming the bench, when a bench prints no figure at tt.
     - ``make`` on a clean clone with an empty HOME printed the six tables
       at tt (S21 10.61 dB, NF 3.45 dB, 13.41 mW, transient gain 13.89 dB)
       in 4 min 36 s.
       With the sp bench pointed at the made-up subcircuit ``lna_nokit``,
       ``make benches BENCHES="sp power"`` printed the power table, named
       sp and exited 2.
   * - E8
     - S21 at ss_hot had 0.16 dB of margin (8.22 / 8.16 dB at 3.1 /
       10.6 GHz, peak 12.31 dB at 7.7 GHz), and more cascode current or
       series peaking bought little.
     - high
     - LD and FG made lighter in the drawing (E9), then the ladder over 2.8
       to 11.0 GHz with Ls 0.26 nH, LL 2.55 nH and MT 48 fingers (design
       note 23).
     - Sign-off run: S21 8.66 dB at ss_hot (9.00 / 8.66 dB at 3.1 /
       10.6 GHz), 8.79 dB at ss_bcs_hot, 8.51 dB at worst over the
       crossings; 8.47 dB at worst over the six corners with one inductor
       5% off (``make inductor-sweep``).
   * - E9
     - D1's extracted wiring of 91 fF, 14.3 fF of it to LD, and the
       junctions at D1: removing the D1 to LD coupling alone raised S21 at
       10.6 GHz at ss_hot from 8.16 to 8.51 dB.
     - high
     - M2 drawn with short contacts and its gate bar above it, D1 rising on
       Metal2 and LD falling to a Metal4 bus, so the nets do not cross. A
       shared diffusion was measured and not built, because contacted
       strips leave D1's junctions as they are (design notes 21 and 22).
     - Extracted netlist of ``signoff run signoff/lna_core.toml``: D1 to
       LD 3.4 fF, LD 16 fF in all (28 fF before), D1 86 fF. S21 at 10.6 GHz at
       ss_hot 8.56 dB with the earlier ladder and LL (``signoff sim``).
       Shared diffusion stays in ``signoff/pending``.
   * - V1
     - Band-group plan, low mode (3.1 to 6.3 GHz at 0.67 of the cascode
       current, RL doubled): least S21 7.85 dB at ss_hot and 9.73 dB at tt
       against a 10 dB target, because a doubled RL across LL flattens the
       peaking.
     - high
     - Mode dropped.
     - Edits of the extracted ss_hot and tt decks with the split load, run
       outside the project. The variant is listed as not built in
       ``signoff/pending`` (``band_group_variant``).
   * - V2
     - Low mode power at tt: 11.42 mW simulated against 10 mW, because the
       follower and bias draw 5.11 mA in every mode.
     - high
     - Mode dropped.
     - tt power of the same decks, run outside the project.
   * - V3
     - High mode (1.18 times the cascode current): S21 at 10.6 GHz 8.15 dB
       at ss_hot, M1's drain 0.216 V, 15.86 mW at tt.
     - high
     - Mode dropped.
     - ss_hot and tt decks with six replica fingers added, run outside the
       project.
   * - V4
     - A PMOS switch in the wideband load moves 1.42 times from tt to
       ss_hot against 1.10 for rppd. A 100 um switch gives 7.89 dB at
       ss_hot.
     - high
     - No switch in the wideband path.
     - ss_hot deck with the switch on, run outside the project. The
       product's load is rppd alone (``s21_band`` at every corner).
   * - V5
     - Tuned tank with a switched MIM bank: least S21 at ss_hot of 1.7 to
       15.0 dB over the five band groups, K 0.94 and S22 -4.1 dB at ff_cold
       in the top group without a parallel resistor, and NF 6.1 dB in the
       lowest group.
     - high
     - Variant deferred until a design gains in every group.
     - ss_hot, tt and ff_cold decks of the tank, run outside the project.
       Listed as not built in ``signoff/pending``.
   * - F1
     - S22 -7.95 dB at 3.1 GHz in 1 of 20 mismatch samples (seed 11) at ff,
       1.08 V, 85 C, bcs (-8.42 dB without mismatch). The mismatch rows held
       only S21, NF and power, and only at tt.
     - high
     - ff_hot_lv made a corner of ``signoff/lna.toml``; the follower's tail
       diode MTAIL in two fingers (2 x 2.1 um) with MPTAIL twice as wide,
       COUT a 75 um MIM (60 um before) with its plates swapped (design notes
       24 and 26); the design's row s22_mismatch_corners over ten samples
       at ss_bcs_hot and ff_hot_lv.
     - Sign-off run: s22_band -9.12 dB at ff_hot_lv, s22_mismatch_corners
       -8.96 dB at worst (ff_hot_lv sample 1), met. ``make mismatch
       MISMATCH_CORNER=ff_hot_lv`` (doc/records/mismatch_ff_hot_lv.md): S22
       -9.46 to -8.91 dB over 20 samples, S21 9.45 dB least, met. ``make
       crossings``: S22 -8.72 dB at worst (ff, 1.32 V, 85 C). The review's
       own seed 11 was not run.
   * - F2
     - S11 -6.10 dB at ss_bcs_hot, -6.025 dB at 4.2 GHz in 20 samples
       there, -6.13 dB at tt, 1.08 V, 85 C, bcs; L1, Lp or Ls 5% off
       crossed -6 dB.
     - high
     - The ladder's gate loop resonates the gate's 0.62 pF (read from the
       extracted core) at the ladder's centre, with 0.02 dB ripple and Lg
       1.07 nH (design note 24); tt, 1.08 V, 85 C, bcs joins the crossings
       (tt_bcs_hot_lv); the design's row s11_mismatch_corners.
     - Sign-off run: s11_band -7.27 dB at ss_bcs_hot, s11_mismatch_corners
       -7.20 dB at worst (ss_bcs_hot sample 9), met. ``make mismatch
       MISMATCH_CORNER=ss_bcs_hot``: S11 -7.32 to -7.20 dB over 20 samples.
       ``make crossings``: -7.31 dB at tt_bcs_hot_lv, the worst crossing.
       ``make inductor-sweep``: -6.52 dB at worst with any inductor 10% off
       (Lp at 1.1 times at ss_bcs_hot).
   * - F3
     - M1's drain 0.222 V at ss_bcs_hot and 0.206 V at ss, bcs, -40 C
       against the design's 0.2 V row.
     - medium
     - Not raised to 0.25 V: a wider M2 lifts D1 to 0.231 or 0.251 V but
       costs S21 at ss_hot (8.07 or 7.53 dB), because M2's drain
       capacitance loads LD (design note 25). The row m1_drain stays at
       0.2 V.
     - Sign-off run, row m1_drain: 0.222 V at ss_bcs_hot, met. ``make
       crossings``: 0.205 V at ss_bcs_cold.
   * - F4
     - D1 carries 85.4 fF of extracted wiring, 59 fF of it to SRC.
     - medium
     - Halving the D1-to-SRC coupling (edits of the extracted decks) gave
       S21 0.04 dB and cost S11 0.08 dB, so it was not pursued (design note
       24).
     - Extracted netlist of ``signoff run signoff/lna_core.toml``: D1 86 fF,
       62 fF of it to SRC.
   * - F5
     - ``signoff/pending`` did not list the band-group-switched variant, and
       the README said every row was met in every sample though samples ran
       only at tt and ss_hot.
     - medium
     - ``band_group_variant`` listed as not built, with its reason; README
       and datasheet (Sections 2 and 9) name where samples ran.
     - reading of ``signoff/pending``, the README and the datasheet
   * - F6
     - The VSS pad reached the follower's MT and the bias generator's
       ground through one 1 um Metal5 line 102 um long, about 9 ohm and
       40 mV at 4.6 mA, unseen by the capacitance-only extraction.
     - high
     - A VSS link 10 um wide on Metal5 and TopMetal1 in parallel, with the
       bias ground returned at the VSS pad, where Ls meets ground, and MT
       tied along its whole width (design note 26).
     - ``signoff run signoff/lna_core.toml``: DRC and LVS pass. Datasheet,
       Section 4.3: about 0.21 ohm (0.24 ohm with the kit's high metal
       resistance), a hand estimate from the drawn geometry and the sheet
       resistances of the kit's Magic extraction rules. The line was not
       cut in a copy of the GDS, and the kit's current-density limits were
       not read.
   * - F7
     - Cp's ground returned over about 220 um; M1's source tap 21.7 um off
       centre; COUT's bottom plate on RFOUT; no VDD-to-VSS decoupling in
       the core; VBG's rail under the RFIN pad.
     - high
     - Cp's bottom plate strapped straight to the VSS pad on TopMetal1; SRC
       tapped at the middle of M1 as well as under its pad; COUT's bottom
       plate on FS; VBG routed over the top of the input pads, away from
       RFIN; the decoupling left to the receiver and stated (datasheet,
       Section 4.3), because 100 pF of MIM is more than half the core's
       area (design note 26).
     - sp at tt, ss_hot and ss_bcs_hot after each repair (``signoff sim``,
       design note 26): S21 at ss_hot 8.62 to 8.74 dB, S11 at ss_bcs_hot
       -7.27 dB, S22 about 0.1 dB better at every corner with COUT's plates
       swapped. Extraction: RFOUT 24 fF (47 fF before), RFIN to VBG none.
       Copies of three sp decks with 1 nH of supply inductance: without
       decoupling S22 rises to +1.6 to +2.3 dB; with 100 pF it is within
       0.05 dB of the ideal supply (datasheet, Section 4.3).
   * - F8
     - MREP and each dummy were separate active islands beside M1's; the
       mirror dummies sat 2.21 um from one end and 4.56 or 5.36 um from the
       other.
     - medium
     - MREP's dummies share its end strips, so the three are one active
       area, and M1 follows at the least active space on MREP's finger
       pitch; one diffusion for MREP and M1 is not drawable with the kit's
       devices, whose facing strips would be on different nets. The PMOS
       mirror dummies share the groups' end strips at finger pitch.
     - ``signoff run signoff/lna_core.toml``: DRC and LVS pass; ``make
       rules``: no violation. The mismatch records at ss_hot, ss_bcs_hot
       and ff_hot_lv pass. The matching itself was not measured apart from
       those runs.
   * - F9
     - 0.1 nH between VSS and a shared port ground fails S22. 100 fF at RFIN
       plus Lp or Lg 10% high fails S11 or S21.
     - medium
     - Stated in datasheet Sections 4.2, 4.3, 4.6 and README.
     - Hand runs, extracted core.
