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

The IP has no logic of its own. PD is driven by the receiver's logic, and
nothing is synthesised.

## Results

The table gives the rows of the specification at each corner, as the
sign-off run `signoff run signoff/lna.toml` printed them. Every figure is
from the extracted layout of the drawn core (`make layout`, Magic's
capacitance extraction), with the five inductors as lumped models. The
corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V,
-40 C) and ff_cold (1.32 V, -40 C), with the passives at their matching
corners, and two crossings of the ranges that the sign-off holds as well:
ss_bcs_hot (ss, 1.08 V, 85 C, passives bcs), where S21 and S11 are
thinnest, and ff_hot_lv (ff, 1.08 V, 85 C, passives bcs), where S22 is.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ss_bcs_hot | ff_hot_lv |
|---|---|---|---|---|---|---|---|
| S21, least over the band (dB) | at least 8 | 10.61 | 8.66 | 9.43 | 11.71 | 8.79 | 9.63 |
| Noise figure, greatest over the band (dB) | at most 5.5 | 3.45 | 4.52 | 3.12 | 2.78 | 4.39 | 4.09 |
| S11, greatest over the band (dB) | at most -6 | -7.94 | -7.76 | -8.02 | -7.94 | -7.27 | -7.30 |
| S22, greatest over the band (dB) | at most -8 | -10.63 | -12.02 | -11.00 | -9.74 | -10.21 | -9.12 |
| Rollett K, least over 0.1 to 30 GHz | above 1 | 13.0 | 17.6 | 17.0 | 10.2 | 14.0 | 11.9 |
| Gain at 6.5 GHz, transient of the whole circuit (dB) | at least 8 | 13.89 | 11.97 | 12.88 | 15.08 | 12.61 | 12.91 |
| Supply power (mW) | at most 16 at tt | 13.41 | | | | | |
| Start-up error after a 100 us ramp (%) | at most 5 | 0.0001 | 0.0003 | 0.00006 | 0.00005 | 0.0001 | 0.0004 |
| Start-up branch once running (%) | at most 1 | 0.0004 | 0.0010 | 0.0000004 | 0.00004 | 0.0008 | 0.019 |
| Noise figure at 6.5 GHz (dB), stretch | at most 3.5 at tt | 2.55 | | | | | |
| S21 of the Verilog-A model less the transistors, greatest (dB) | at most 1 | 0.11 | 0.10 | 0.10 | 0.11 | 0.10 | 0.11 |
| Noise figure of the Verilog-A model less the transistors, greatest (dB), design row | at most 0.5 | 0.09 | 0.15 | 0.11 | 0.06 | 0.08 | 0.08 |
| IIP3 at 6.5 GHz, model (dBm), stretch | at least -12 | -9.78 | -8.21 | -10.74 | -11.43 | -8.11 | -10.48 |

Mismatch samples ran at tt, ss_bcs_hot and ff_hot_lv in the sign-off run,
and at ss_hot, ss_bcs_hot and ff_hot_lv in the records of `doc/records/`;
no other corner or crossing was sampled. The ten samples at tt give a
least S21 of 10.42 dB, a greatest noise figure of 3.53 dB and at most
13.74 mW, and the ten at each of ss_bcs_hot and ff_hot_lv an S11 of
-7.20 dB and an S22 of -8.96 dB at worst (the design's rows
s11_mismatch_corners and s22_mismatch_corners). The drawn core alone
passes DRC, LVS and its noise row in `signoff run signoff/lna_core.toml`
(SIGNOFF PASS). The model rows come from the Verilog-A model
`model/lna.va`, fitted at each corner to block runs of the extracted core
by the model bench (`model/bench.tcl`), noise sources included. The model
and the transistors run
in the same top level, `spice/lna_top.spice`, and the design's own row
model_gain_6g5 holds the model's S21 at 6.5 GHz to at least 8 dB (11.99 dB
at ss_hot, its least, in the same run). On the transistors at tt (`make
linearity`), IIP3 is -10.13 dBm at -35 dBm a tone and input P1dB
-18.90 dBm.

Runs outside CI are recorded in `doc/records/`: sixteen crossings of the
corner ranges, where every row that applies is met (S21 8.51 dB, S11 -7.31
dB and S22 -8.72 dB at worst); twenty mismatch samples at each of ss_hot,
ss_bcs_hot and ff_hot_lv, where every sample meets every row (S21 8.52 dB,
S11 -7.20 dB and S22 -8.91 dB at worst); each inductor 10% off its value at
the six corners with nothing added at RFIN, where every row holds; bias
settling; and linearity. M1's drain is 0.205 V at worst (ss, 1.08 V, -40 C,
bcs), above the design's 0.2 V but not the 0.25 V that the design review
asked for (design note 25). The receiver must decouple VDD to VSS at the
core's pads (at least 100 pF) and return the 50 ohm source and load to the
VSS pad, because inductance to a ground that both ports share fails S22 and
K (datasheet Section 4.3). With the inductors at their values, the pad and
ESD protection may add at most 100 fF at RFIN (`make rfin-load`, datasheet
Section 4.6), and the kit's 2 kV diode pair takes 51 to 58 fF of it. With
one inductor 10% off, 100 fF fails S11 or S21. The open items are listed in
`signoff/pending`.

For a receiver's design the project gives the GDS (`make layout`), a LEF
abstract (`lef/lna_core.lef`), xschem symbols of the amplifier and of the
core (`xschem/lna_top.sym`, `xschem/lna_core.sym`), a Verilog black box
(`verilog/lna_core.v`), the Verilog-A model with its noise, and Touchstone
files with noise parameters (`make touchstone`). Datasheet Section 4.7
lists them.

## Build and test

```
make            # netlists, drawn core, compiled model, benches at tt, result tables
make test       # the project's own tests, then signoff run on each configuration
make layout     # the drawn core from layout/lna_core.tcl, and its LVS schematic
make model      # model/lna.va compiled by OpenVAF into build/model/lna.osdi
make rules      # LU.b and wide-line spaces on the drawn core (layout/rules)
make sweeps     # every sweep below, into doc/records
make crossings  # crossings of the corner ranges, the corners of sweeps/crossings.toml
make mismatch   # 20 mismatch samples and the worst of each figure at MISMATCH_CORNER=NAME (ss_hot), doc/records/mismatch_NAME.md
make mismatch-all # the same at ss_hot, ss_bcs_hot and ff_hot_lv, one corner after another
make ll-sweep   # LL at 0.8, 1.0 and 1.2 times its value
make inductor-sweep # each inductor at 0.9 to 1.1 times its value
make plots      # the datasheet plots, from the folder named by PLOT_RUN
make settling   # bias settling after PD falls
make linearity  # two-tone IIP3 and input P1dB of the transistors at tt
make touchstone # S-parameter files of the extracted core with their noise parameters, build/touchstone/lna_CORNER.s2p
make lef        # LEF abstract of the drawn core, build/lef/lna_core.lef, copied to lef/lna_core.lef
make rfin-load  # shunt capacitance 0 to 300 fF and the kit's ESD pairs at RFIN, doc/records/rfin_load.md
```

`make` builds the drawn core before the benches, and every bench and sweep
simulates its extraction. It prints the table of each bench that ran and
then fails, naming the benches, when one of them printed no figure at tt. A
missed row does not stop it. The sweeps run two simulations at a time
(`make sweeps SWEEP="signoff sim -j 7"` runs seven), at the sign-off's
six corners where they run at corners, and take their inductor settings
from the design values through `scripts/steps.tcl`.
`make crossings CROSSINGS=tt_lv,tt_hv` runs a few of the crossings, and its
record then holds only those.

`signoff sim signoff/lna.toml BENCH --schematic -D loads=estimated` runs a
bench on the schematic with the estimated wiring, pads and MIM plates of
`spice/wire_loads_estimated.spice` in place of the extraction.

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

CI (`.ci/run`) installs its packages, builds everything from source (the
leaf netlists, the drawn core and its flat schematic, the compiled model),
runs `make test` and
prints `signoff/pending`. A whole run on a clean clone, with an empty HOME,
took 10 min 1 s on an 8-core machine (48 minutes of CPU time), most of it
in the benches on the extracted core at the six corners, the mismatch
samples and the planted faults. Both configurations ended in `SIGNOFF PASS`, with the open
items of `signoff/pending` outside the rows they judge.
