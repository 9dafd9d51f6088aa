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

The table gives the rows of the specification as the sign-off run
`signoff run signoff/lna.toml` printed them. Every figure is from the
schematic (the core is not drawn yet), at the worst of the corners tt,
ss_hot, ss_cold and ff_cold unless the row says otherwise.

RESULTS_TABLE

Rows that are not met, and parts not built yet, are listed in
`signoff/pending` with their figures.

## Build and test

```
make        # netlists from the xschem sources, benches at tt, result tables
make test   # the project's own tests, then signoff run on each configuration
```

`make ladder` regenerates `spice/ladder.spice` from `scripts/ladder.tcl`.
The design notes are in `doc/design_notes.rst` and the review table in
`doc/design_review.rst`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the build
machines (`signoff help`). It runs the benches at every corner and mismatch
sample and holds each figure to the locked limits in
`signoff/lna.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off.

CI (`.ci/run`) installs its packages, builds everything from source, runs
`make test` and prints `signoff/pending`. CI_TIME
