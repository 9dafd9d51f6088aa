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
     - Ladder synthesised over 2.8 to 11.0 GHz with 0.5 dB ripple
       (``scripts/ladder.tcl``). M1 sized from the gate impedance that it
       presents, not from Cgs alone.
     - sp bench, row s11_band at every corner: -6.67 dB at tt, -6.07 dB at
       ss_hot, -6.50 dB at ss_cold and -6.46 dB at ff_cold, met. A gate
       impedance run showed 0.645 pF and 23 ohm for a 360 um M1, which led
       to 320 um and Ls of 0.35 nH (design note 1). The crossing of fast
       transistors with the opposite passives has not been run.
   * - R2
     - NF of 5.6 to 5.9 dB at 3.1 GHz at tt and ss_hot, from the loss of Lp.
     - high
     - The wider design band raises Lp to 1.93 nH. NF budgeted at both band
       edges.
     - noise bench, row nf_band: 4.68 dB at tt and 5.47 dB at ss_hot, both
       worst at 3.1 GHz, met. Lp's share of F - 1 at 3.1 GHz is printed
       (0.96 at tt, the largest share).
   * - R3
     - NF of 5.7 to 6.4 dB at 10.6 GHz at ss_hot, from internal noise at
       85 C and the back end growing as 1/Gm^2.
     - high
     - Cascode at 9 mA, M2 narrower than M1, shares budgeted at ss_hot.
     - noise bench at ss_hot prints each device's share at 10.6 GHz: NF 5.42
       dB there, met.
   * - R4
     - S21 of 7.5 to 7.9 dB at 10.6 GHz at ss_hot with 180 to 230 fF at LD,
       and S22 of -7.6 dB with a 2 nH load.
     - high
     - C_LD budgeted from device sizes, LL chosen with the follower's gm
       against S22.
     - sp bench, rows s21_band and s22_band. S22 is met at every corner
       (-10.6 dB at worst, ss_cold). S21 is not met: 6.8 dB at tt and 4.3 to
       4.4 dB at the slow corners, all at 10.6 GHz, with about 230 fF at LD
       (design note 2). The row stands in the pending list. The sweep of LL
       by 20% outside CI has not been run.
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
       ``signoff/lna.toml``, caught by the rows startup (99.9998% at
       ss_cold) and startup_release (66.7 to 91.7%). The power bench was run
       once on each patched copy: with the start-up removed it withholds
       power_mw at tt and ss_cold (cascode current under 1 uA), and with it
       held on the cascode carries 17.1 mA and the power is 28.9 mW at tt.
   * - R7
     - Constant-gm current rises 25 to 29% at ss_hot and almost doubles at
       the crossing of slow transistors with low-resistance rppd at 85 C,
       pushing M1 and M2 out of saturation.
     - medium at ss_hot, high at the crossing
     - RL + R(LL) at most 50 ohm. The rise to be derived from the kit's
       models.
     - power bench prints the cascode current, V(LD) and M1's drain at every
       corner, held by the design's own rows m1_drain (at least 0.2 V) and
       ld_headroom (at least 0.45 V). The cascode current does not rise at
       ss_hot (8.3 mA against 8.8 mA at tt) and falls to 5.3 mA at ss_cold.
       LD is 0.65 V at ss_hot, met. M1's drain is 0.178 V at ss_hot, not
       met and pending. The crossing has not been run.
   * - R8
     - A tone through the 100 us ramp needs about 26 million time steps.
     - medium
     - The tran bench powers up in 1 us, releases PD at 1.2 us and starts
       the tone at 2 us. The slow ramp is the startup bench's alone.
     - tran bench: 18 s of CPU time a corner at a 10 ps step limit. The
       whole sign-off run takes about 2 minutes on 8 cores.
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
       multiplier off at ss_cold and ff_cold, where it reads 99.9998% and
       99.99%. At tt and ss_hot leakage starts the loop within the 100 us
       ramp, so those corners alone would not catch it.
