# saaluw UWB LNA

A low-noise amplifier for the 3.1 to 10.6 GHz band of an ultra-wideband
receiver, delivered as hard IP on IHP SG13G2. An NMOS cascode with inductive
source degeneration sets a 50 ohm input resistance, and a third-order
Chebyshev band-pass ladder, synthesised from its low-pass prototype, spreads
that match over the band. The gate-source capacitance of the input device,
the gate inductor and the degeneration inductor form the ladder's last
resonator. A shunt-peaked resistive load holds the gain at the top of the
band, and a source follower drives 50 ohm. A beta-multiplier bias generator
with start-up and power-down feeds every stage. All devices are sg13_lv MOS
on one 1.2 V supply (1.08 to 1.32 V, -40 to 85 C).

```
 RFIN -[C1]- LN1 ~L1~ X2 ~Lg~ GATE -> M1 -> M2 -> LD -[Cc]-> MF -> -[Cout]- RFOUT
                      |                |         |
                     [Cp]            SRC~Ls~VSS  ~LL~ LR -[RL]- VDD
                      ~Lp~ VBG <- bias generator -> VCAS, NTAIL        (PD)
```

The five inductors (wavy lines) are lumped models with Q = 10 at 6.5 GHz,
kept outside the drawn core and landing on its pads.

## Results

The table gives the rows of the specification at each corner, as the
sign-off run `signoff run signoff/lna.toml` printed them. Every figure is
from the schematic, because the core is not drawn yet. The corners are tt
(1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold
(1.32 V, -40 C), with the passives at their matching corners.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21, least over the band (dB) | at least 8 | 9.50 | **6.91** (missed) | 8.59 | 11.05 |
| Noise figure, greatest over the band (dB) | at most 5.5 | 4.19 | 4.95 | 3.51 | 3.60 |
| S11, greatest over the band (dB) | at most -6 | -7.05 | -6.54 | -6.81 | -7.28 |
| S22, greatest over the band (dB) | at most -8 | -11.75 | -13.15 | -12.08 | -9.29 |
| Rollett K, least over 0.1 to 30 GHz | above 1 | 10.6 | 15.1 | 13.3 | 7.7 |
| Gain at 6.5 GHz, transient of the whole circuit (dB) | at least 8 | 14.94 | 12.34 | 14.06 | 16.68 |
| Supply power (mW) | at most 16 at tt | 15.09 | | | |
| Start-up error after a 100 us ramp (%) | at most 5 | 0.00006 | 0.0002 | 0.00005 | 0.0002 |
| Start-up branch once running (%) | at most 1 | 0.0004 | 0.0010 | 0.0000004 | 0.00004 |
| Noise figure at 6.5 GHz (dB), stretch | at most 3.5 at tt | 2.34 | | | |

The ten mismatch samples at tt give a least S21 of 9.31 dB, a greatest noise
figure of 4.23 dB and at most 15.59 mW. The Verilog-A model and its rows
(S21 against the transistors, IIP3) are not built yet.

Rows that are not met, and parts not built yet, are listed in
`signoff/pending` with their figures.

## Build and test

```
make        # netlists from the xschem sources, benches at tt, result tables
make test   # the project's own tests, then signoff run on each configuration
make layout # the drawn core from layout/lna_core.tcl, and its LVS schematic
make rules  # LU.b and wide-line spaces on the drawn core (layout/rules)
```

`make ladder` regenerates `spice/ladder.spice` from `scripts/ladder.tcl`,
and `make plots` redraws the datasheet's plots from the last sign-off run
(it needs gnuplot, Debian's gnuplot-nox). `make layout-image` redraws
`doc/img/layout.png` with KLayout. The datasheet is
`doc/datasheet.rst`, the design notes are in `doc/design_notes.rst` and the
review table in `doc/design_review.rst`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the build
machines (`signoff help`). It runs the benches at every corner and mismatch
sample and holds each figure to the locked limits in
`signoff/lna.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off.

CI (`.ci/run`) installs its packages, builds everything from source, runs
`make test` and prints `signoff/pending`. A whole run on a clean clone took
32 s on an 8-core machine (about 2.3 minutes of CPU time).
