.. ============================================================================
.. design_review.rst    Findings of the design review and their cover
.. ============================================================================

==============
Design review
==============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases by hand and with small nodal models of the ladder.
A second review read the plan and the specification again and added case S1.
The table below gives each finding, its severity, the fix and the test or run
that covers it, with what that run showed. Figures are from the schematic,
from ``signoff run signoff/lna.toml`` unless a row names another run.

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
       Ls of 0.30 nH, which matched this M1 better than 2.8 to 11.0 GHz with
       0.5 dB (design note 6). M1 sized from the gate impedance that it
       presents, not from Cgs alone (design note 1).
     - sp bench, row s11_band at every corner: -7.05 dB at tt, -6.54 dB at
       ss_hot, -6.81 dB at ss_cold and -7.28 dB at ff_cold, met. The crossing
       of fast transistors with the opposite passives has not been run.
   * - R2
     - NF of 5.6 to 5.9 dB at 3.1 GHz at tt and ss_hot, from the loss of Lp.
     - high
     - The wider design band raises Lp to 1.93 nH. NF budgeted at both band
       edges.
     - noise bench, row nf_band: 4.19 dB at tt and 4.95 dB at ss_hot, both
       worst at 3.1 GHz, met. Each element's share of F - 1 at 3.1 GHz is
       printed, Lp's being the largest.
   * - R3
     - NF of 5.7 to 6.4 dB at 10.6 GHz at ss_hot, from internal noise at
       85 C and the back end growing as 1/Gm^2.
     - high
     - Cascode at 9 mA, M2 narrower than M1, shares budgeted at ss_hot.
     - noise bench at ss_hot prints each device's share at 10.6 GHz: NF 4.25
       dB there, met. The cascode runs 8.7 mA at tt and 7.4 mA at ss_hot.
   * - R4
     - S21 of 7.5 to 7.9 dB at 10.6 GHz at ss_hot with 180 to 230 fF at LD,
       and S22 of -7.6 dB with a 2 nH load.
     - high
     - C_LD budgeted from device sizes, LL chosen with the follower's gm
       against S22.
     - sp bench, rows s21_band and s22_band. S22 is met at every corner
       (-9.29 dB at worst, ff_cold). S21 is met at tt (9.50 dB), ss_cold
       (8.59 dB) and ff_cold (11.05 dB) and not at ss_hot (6.91 dB at
       10.6 GHz) after three recorded attempts (design notes 2, 6 to 8). The
       row stands in the pending list. The sweep of LL by 20% outside CI has
       not been run.
   * - R5
     - The model misses the LD capacitance and the follower's rising output
       impedance, 2 to 6 dB off the transistors.
     - high
     - The model carries the cascode's output admittance and the follower's
       input admittance and output impedance, fitted from block runs.
     - Not built yet. The rows model_s21 and iip3 stand in the pending list.
   * - R6
     - A missing start-up, or one stuck on, and a dead mismatch sample, all
       read as passes.
     - high
     - The startup bench compares the slow ramp with a run forced into the
       on-state and prints nothing when that run carries under 1 uA. A
       second row holds the start-up branch off once running. The power
       bench prints no power under half the cascode's design current.
     - Planted faults ``startup_removed`` and ``startup_held_on`` in
       ``signoff/lna.toml``, caught by the rows startup (99.9999% at
       ss_cold) and startup_release (87 to 142%). The power bench was run
       once on each patched copy: with the start-up removed it withholds
       power_mw at tt, ss_cold and ff_cold (cascode current under 1 uA), and
       with it held on the cascode carries 18.7 mA and the power is 32.6 mW
       at tt (design note 10).
   * - R7
     - Constant-gm current rises 25 to 29% at ss_hot and almost doubles at
       the crossing of slow transistors with low-resistance rppd at 85 C,
       pushing M1 and M2 out of saturation.
     - medium at ss_hot, high at the crossing
     - RL + R(LL) at most 50 ohm. The rise to be derived from the kit's
       models.
     - power bench prints the cascode current, V(LD) and M1's drain at every
       corner, held by the design's own rows m1_drain (at least 0.2 V) and
       ld_headroom (at least 0.45 V). With the threshold-difference
       reference (design note 7) the cascode carries 8.7 mA at tt, 7.4 mA at
       ss_hot, 7.9 mA at ss_cold and 10.4 mA at ff_cold. LD is 0.71 V at
       worst (ss_cold), met. M1's drain is 0.189 V at ss_cold, not met and
       pending (design note 3). The crossing has not been run.
   * - R8
     - A tone through the 100 us ramp needs about 26 million time steps.
     - medium
     - The tran bench powers up in 1 us, releases PD at 1.2 us and starts
       the tone at 2 us. The slow ramp is the startup bench's alone.
     - tran bench prints its analysis time: about 20 s a corner with a
       100 ps step limit (2 minutes at 10 ps, design note 11). The whole
       sign-off run takes under 2 minutes on 8 cores.
   * - R9
     - No configuration runs DRC, LVS and extraction, so every row is judged
       on the schematic.
     - medium
     - lna_core gets its layout key and a kind analog configuration once
       drawn.
     - Not built yet. The drawn core and its configuration stand in the
       pending list, and every figure here is from the schematic.
   * - S1
     - A signed start-up error of -100% (bias left off after the slow ramp)
       passes a row that has only an upper limit, and a kick current divided
       by a dead reference reads near 0%.
     - high
     - iref_error_pct and kick_pct are absolute values, both divided by the
       forced run's reference current. The planted start-up slip leaves the
       bias off after the slow ramp.
     - startup bench computes 100 |I_ramp - I_forced| / I_forced and
       100 |I_kick| / I_forced. The fault ``startup_removed`` leaves the
       reference off at ss_cold, where it reads 99.9999%. At the other
       corners leakage starts the loop within the 100 us ramp, so they alone
       would not catch it.
