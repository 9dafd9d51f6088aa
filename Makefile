# ==============================================================================
# Makefile    Netlists, benches and tests of the UWB LNA
# ==============================================================================

CELLS    := lna_cascode lna_follower lna_bias
BENCHES  := sp noise power startup tran model
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG   := signoff/lna.toml

# ------------------------------------------------------------------------------
# Ladder synthesis
# ------------------------------------------------------------------------------
# Ls is a design value (50 ohm = 2 pi fT Ls), not a ladder element.

LADDER_ARGS := -f1 2.8e9 -f2 11.0e9 -ripple 0.02 -order 3 -r0 50 -ls 0.26e-9 -cgate 0.62e-12

.PHONY: all netlists ladder layout layout-image model benches plots rules test clean

all: netlists layout model benches

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
# xschem exits 1 with no netlist where HOME has no .xschem folder, and many
# runs started in one second can cut a netlist short unless the undo buffer
# is kept in memory.

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@

ladder:
	tclsh scripts/ladder.tcl $(LADDER_ARGS) -spice spice/ladder.spice

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
# The LVS schematic of the core is one flat file: the ladder values and the
# core with its leaves inlined by scripts/flatten.tcl, so that inner nets
# carry the extraction's names (xcas_d1) in both views. The layout script
# reads its device sizes from the leaf netlists. Magic writes rppd without
# EXTBlock, which layout/extblock.tcl adds to the GDS.
# Magic exits 0 after an error in its script, so the old GDS is removed first
# and a missing one stops the build.

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/lna_core.gds build/spice/lna_core.spice

build/layout/lna_core.gds: layout/lna_core.tcl layout/extblock.tcl spice/ladder.spice $(NETLISTS)
	@mkdir -p build/layout
	rm -f build/layout/lna_core_magic.gds $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl < /dev/null
	@test -s build/layout/lna_core_magic.gds
	tclsh layout/extblock.tcl build/layout/lna_core_magic.gds $@

# Datasheet picture, drawn by KLayout with the kit's layer colours.

layout-image: doc/img/layout.png

doc/img/layout.png: build/layout/lna_core.gds layout/render.rb
	klayout -zz -r layout/render.rb -rd gds=$< \
	    -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd png=$@

build/spice/lna_core.spice: spice/ladder.spice spice/lna_core.spice scripts/flatten.tcl $(NETLISTS)
	@mkdir -p build/spice
	{ cat spice/ladder.spice; \
	  grep -v '^\.include' spice/lna_core.spice | tclsh scripts/flatten.tcl /dev/stdin $(NETLISTS); } > $@.tmp
	mv $@.tmp $@

# ------------------------------------------------------------------------------
# LEF abstract
# ------------------------------------------------------------------------------
# Written from the drawn core's GDS. The copy in lef/ is the committed view,
# which signoff holds equal to the one built here.

LEF := build/lef/lna_core.lef

.PHONY: lef

lef: $(LEF)
	@mkdir -p lef
	cp $(LEF) lef/lna_core.lef

$(LEF): build/layout/lna_core.gds layout/lef.tcl
	@mkdir -p build/lef
	rm -f build/lef/lna_core_magic.lef $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl < /dev/null
	@test -s $@

# ------------------------------------------------------------------------------
# Verilog-A model
# ------------------------------------------------------------------------------
# The model bench (model/bench.tcl) fits its parameters at each corner and
# loads this compiled model into ngspice.

model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	@mkdir -p build/model
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Benches at the typical corner
# ------------------------------------------------------------------------------
# Every bench runs on the extracted core, and each table that exists is
# printed at the end. A missed row is signoff's verdict and does not stop
# make, but a bench that printed no figure (a values.csv without rows, or
# none at all) fails the build after the tables. signoff sim exits 1 in both
# cases, so its status is not read.

SIM_DIR := build/signoff/$(basename $(notdir $(CONFIG))).sim

benches: netlists layout model
	@for bench in $(BENCHES); do \
	    rm -rf $(SIM_DIR).$$bench; \
	    signoff sim $(CONFIG) $$bench --corner tt --samples 0; \
	done; \
	silent=; \
	for bench in $(BENCHES); do \
	    spec=$(SIM_DIR).$$bench/spec; \
	    echo; echo "== $$bench"; \
	    if [ -f $$spec/table.md ]; then cat $$spec/table.md; else echo "no table"; fi; \
	    sed 1d $$spec/values.csv 2>/dev/null | grep -q . || silent="$$silent $$bench"; \
	done; \
	if [ -n "$$silent" ]; then \
	    echo >&2; \
	    echo "****************************************************************" >&2; \
	    echo "benches: no figure at tt from:$$silent" >&2; \
	    echo "the runs and their logs are in $(SIM_DIR).BENCH/spec" >&2; \
	    echo "****************************************************************" >&2; \
	    exit 1; \
	fi

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
# Drawn with gnuplot from the folders of the last signoff run, so run
# make test first, or name a signoff sim folder with sp and noise at the four
# corners in PLOT_RUN.

PLOT_RUN ?= build/signoff/lna

plots:
	tclsh scripts/plots.tcl $(PLOT_RUN) doc/img

# ------------------------------------------------------------------------------
# Touchstone files
# ------------------------------------------------------------------------------
# The sp and noise benches on the extracted core at the six corners, one
# lna_CORNER.s2p each. Its noise block is fitted by scripts/noise_parameters.tcl
# to the noise bench at the five source impedances of benches/noise_source.sp,
# and the fit must give back the noise bench's own figure at 50 ohm within
# NOISE_CHECK_DB at every frequency. A missed row still leaves its data files,
# which the scripts check. Every corner is fitted even after a failed one.

TOUCHSTONE_CORNERS := tt,ss_hot,ss_cold,ff_cold,ss_bcs_hot,ff_hot_lv
TOUCHSTONE_JOBS    ?= 6
TOUCHSTONE_RUN     := signoff sim $(CONFIG) sp noise --corner $(TOUCHSTONE_CORNERS) --samples 0 -j $(TOUCHSTONE_JOBS) --out build/touchstone/runs
NOISE_SOURCES      := 1,2,3,4,5
NOISE_SOURCE_RUN   := signoff sim sweeps/noise_parameters.toml noise_source --corner $(TOUCHSTONE_CORNERS) --samples 0 \
                      --at source=$(NOISE_SOURCES) -j $(TOUCHSTONE_JOBS) --out build/touchstone/noise_runs
NOISE_CHECK_DB     := 0.1

.PHONY: touchstone

touchstone: netlists layout
	-$(TOUCHSTONE_RUN)
	-$(NOISE_SOURCE_RUN)
	@rm -f build/touchstone/lna_*.s2p build/touchstone/noise_*.dat build/touchstone/noise_*.log
	@status=0; \
	for corner in $$(echo $(TOUCHSTONE_CORNERS) | tr , ' '); do \
	    fit=build/touchstone/noise_$$corner; \
	    runs=$$(for source in $$(echo $(NOISE_SOURCES) | tr , ' '); do \
	        echo build/touchstone/noise_runs/spec/noise_source/$${corner}_source_$$source.0/noise.dat; done); \
	    if ! tclsh scripts/noise_parameters.tcl -reference build/touchstone/runs/spec/noise/$$corner/noise.dat \
	            -limit $(NOISE_CHECK_DB) -output $$fit.dat $$runs > $$fit.log 2>&1; then \
	        cat $$fit.log >&2; status=1; continue; \
	    fi; \
	    tclsh scripts/touchstone.tcl -corner $$corner -netlist "extracted layout of lna_core with its five lumped inductors" \
	        -command "$(TOUCHSTONE_RUN)" -noise $$fit.dat -noise_command "$(NOISE_SOURCE_RUN)" \
	        build/touchstone/runs/spec/sp/$$corner/sp.dat build/touchstone/lna_$$corner.s2p || { status=1; continue; }; \
	    echo "build/touchstone/lna_$$corner.s2p"; \
	done; \
	echo; \
	echo "Fitted noise figure at 50 ohm less the noise bench's, worst over the band"; \
	for corner in $$(echo $(TOUCHSTONE_CORNERS) | tr , ' '); do \
	    log=build/touchstone/noise_$$corner.log; \
	    difference=$$(sed -n 's/^nf50_difference_db = //p' $$log 2>/dev/null); \
	    ghz=$$(sed -n 's/^nf50_difference_ghz = //p' $$log 2>/dev/null); \
	    if [ -n "$$difference" ]; then line="$$difference dB at $$ghz GHz"; \
	    else line="no fit: $$(tail -n 1 $$log 2>/dev/null)"; fi; \
	    printf '  %-12s %s\n' $$corner "$$line"; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Layout rules of the specification
# ------------------------------------------------------------------------------
# The project's own measurement of the kit's LU.b and of the wide-line spaces
# on the drawn core. Both scripts run, and a violation in either fails.

CORE_GDS  := build/layout/lna_core.gds
CORE_CELL := lna_core

rules:
	@test -f $(CORE_GDS) || { echo "rules: $(CORE_GDS) does not exist; the core is not drawn yet" >&2; exit 1; }
	@status=0; \
	tclsh layout/rules/lu_b.tcl $(CORE_GDS) $(CORE_CELL) || status=1; \
	tclsh layout/rules/wide_space.tcl $(CORE_GDS) $(CORE_CELL) || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# Sweeps outside CI
# ------------------------------------------------------------------------------
# Each runs on the extracted core and writes a table into doc/records/,
# misses included, from its own folder under build/sweeps/. Two simulations
# run at a time.

SWEEP  := signoff sim -j 2
RECORD := tclsh scripts/record.tcl

.PHONY: sweeps crossings mismatch mismatch-all ll-sweep inductor-sweep linearity settling rfin-load

sweeps: crossings mismatch-all ll-sweep inductor-sweep linearity settling rfin-load

# The crossings are the corners that sweeps/crossings.toml adds to those of
# signoff/lna.toml, read from its [[corner]] tables. CROSSINGS=tt_lv,tt_hv
# on the command line runs some of them.

CROSSINGS ?= $(shell awk '/^\[/ {corner = /^\[\[corner\]\]/} \
                        corner && /^name *=/ {split($$0, quoted, "\""); print quoted[2]}' sweeps/crossings.toml | paste -sd, -)

crossings: netlists layout
	@test -n "$(CROSSINGS)" || { echo "crossings: no [[corner]] in sweeps/crossings.toml" >&2; exit 1; }
	-$(SWEEP) sweeps/crossings.toml sp noise power startup --corner $(CROSSINGS) --samples 0 --out build/sweeps/crossings
	@mkdir -p doc/records
	$(RECORD) build/sweeps/crossings "Crossings of the corner ranges" cascode_ma supply_ma pd_current_ua > doc/records/crossings.md

# Mismatch samples at one corner of signoff/lna.toml, MISMATCH_CORNER=ss_bcs_hot
# on the command line. signoff sim exits 1 on a missed row, which the record
# still tabulates, and 2 on a corner that the configuration does not have,
# which stops make. The record is written beside the run and moved into
# doc/records only once it is whole.

MISMATCH_SAMPLES := 20
MISMATCH_CORNER  ?= ss_hot
MISMATCH_CORNERS := ss_hot ss_bcs_hot ff_hot_lv
MISMATCH_DIR      = build/sweeps/mismatch_$(MISMATCH_CORNER)
MISMATCH_WORST   := s21_mismatch=least,nf_mismatch=greatest,power_mismatch=greatest,s11_mismatch_corners=greatest,s22_mismatch_corners=greatest

mismatch: netlists layout
	@case "$(MISMATCH_CORNER)" in \
	    ""|*,*|*" "*) echo "mismatch: MISMATCH_CORNER must name one corner of $(CONFIG), not '$(MISMATCH_CORNER)'" >&2; exit 1;; \
	esac
	rm -rf $(MISMATCH_DIR)
	$(SWEEP) $(CONFIG) sp noise power --corner $(MISMATCH_CORNER) --samples $(MISMATCH_SAMPLES) \
	    --out $(MISMATCH_DIR) || [ $$? -eq 1 ]
	@mkdir -p doc/records
	$(RECORD) -worst $(MISMATCH_WORST) -samples $(MISMATCH_SAMPLES) $(MISMATCH_DIR) \
	    "$(MISMATCH_SAMPLES) mismatch samples at $(MISMATCH_CORNER)" > $(MISMATCH_DIR)/record.md
	mv $(MISMATCH_DIR)/record.md doc/records/mismatch_$(MISMATCH_CORNER).md

# One corner after another, to keep to two simulations at a time, and every
# corner runs even after a failed one.

mismatch-all:
	@status=0; \
	for corner in $(MISMATCH_CORNERS); do \
	    $(MAKE) --no-print-directory mismatch MISMATCH_CORNER=$$corner || status=1; \
	done; \
	exit $$status

# The inductor settings are fractions of the design values in
# spice/ladder.spice and lna_top, written out by scripts/steps.tcl.

CORNERS := tt,ss_hot,ss_cold,ff_cold,ss_bcs_hot,ff_hot_lv
STEPS   := tclsh scripts/steps.tcl

ll-sweep: netlists layout
	-$(SWEEP) $(CONFIG) sp noise --corner $(CORNERS) --samples 0 --at $$($(STEPS) -factors 0.8,1,1.2 ll) --out build/sweeps/ll
	@mkdir -p doc/records
	$(RECORD) build/sweeps/ll "LL at 0.8, 1.0 and 1.2 times its design value" > doc/records/ll_sweep.md

# Each inductor alone at 0.9, 0.95, 1.05 and 1.1 times its design value, the
# others at theirs.

inductor-sweep: netlists layout
	@mkdir -p doc/records
	@rm -f build/sweeps/inductors.md
	@for setting in $$($(STEPS) -factors 0.9,0.95,1,1.05,1.1 l1 lp lg ls ll); do \
	    name=$${setting%%=*}; \
	    $(SWEEP) $(CONFIG) sp noise --corner $(CORNERS) --samples 0 --at $$setting --out build/sweeps/inductors/$$name; \
	    $(RECORD) build/sweeps/inductors/$$name "$$name at 0.9 to 1.1 times its design value" | \
	        { [ -s build/sweeps/inductors.md ] && sed 1d || cat; } >> build/sweeps/inductors.md; \
	done; \
	mv build/sweeps/inductors.md doc/records/inductor_sweep.md

# Bias settling after PD falls, with the supply already up.

settling: netlists layout
	-$(SWEEP) sweeps/settling.toml settling --corner $(CORNERS) --samples 0 --out build/sweeps/settling
	@mkdir -p doc/records
	$(RECORD) build/sweeps/settling "Bias settling after PD falls" \
	    cascode_settle_us supply_settle_us follower_settle_us cascode_ma supply_ma follower_ma > doc/records/settling.md

# Two signoff calls, because --at pin applies to every bench named and the
# compression bench sweeps its own levels.

LINEARITY := $(SWEEP) sweeps/linearity.toml

linearity: netlists layout
	-$(LINEARITY) twotone --corner tt --samples 0 --at pin=-40,-35 --out build/sweeps/linearity/twotone
	-$(LINEARITY) compression --corner tt --samples 0 --out build/sweeps/linearity/compression
	@mkdir -p doc/records
	{ $(RECORD) build/sweeps/linearity/twotone "Two tones at 6.5 and 6.6 GHz, tt" fund_dbm im3_dbm gain_db && echo && \
	  $(RECORD) build/sweeps/linearity/compression "One tone at 6.5 GHz in 2 dB steps, tt" gain_db op1db_dbm first_dbm last_dbm; } > doc/records/linearity.md

# A shunt capacitance at RFIN from 0 to 300 fF, one table a corner, then the
# kit's 2 kV and 4 kV ESD pairs with no added capacitance. The ESD pair is a
# second signoff call, because the settings of two --at options would be
# crossed. Exit 1 is a missed row, which the record tabulates, and any other
# status stops make. The figures read from the logs come from each of the
# three benches, so a run that printed nothing stops the record.

RFIN_STEPS   := 0f,50f,100f,150f,200f,250f,300f
RFIN_DIR     := build/sweeps/rfin_load
RFIN_FIGURES := s21_6g5_db nf_6g5_db pad_g_us
RFIN_LOAD    := $(SWEEP) sweeps/rfin_load.toml sp_rfin noise_rfin pad_cap --samples 0

rfin-load: netlists layout
	rm -rf $(RFIN_DIR)
	@mkdir -p doc/records $(RFIN_DIR)
	@for corner in $$(echo $(CORNERS) | tr , ' '); do \
	    $(RFIN_LOAD) --corner $$corner --at crfin=$(RFIN_STEPS) --out $(RFIN_DIR)/$$corner || [ $$? -eq 1 ] || exit 1; \
	    $(RECORD) $(RFIN_DIR)/$$corner "Shunt capacitance at RFIN, $$corner" $(RFIN_FIGURES) > $(RFIN_DIR)/$$corner.md || exit 1; \
	    { [ -s $(RFIN_DIR)/record.md ] && sed 1d || cat; } < $(RFIN_DIR)/$$corner.md >> $(RFIN_DIR)/record.md; \
	done
	$(RFIN_LOAD) --corner $(CORNERS) --at esd=2,4 --out $(RFIN_DIR)/esd || [ $$? -eq 1 ]
	$(RECORD) $(RFIN_DIR)/esd "The kit's ESD pairs at RFIN (esd=2 for 2 kV, esd=4 for 4 kV)" $(RFIN_FIGURES) > $(RFIN_DIR)/esd.md
	sed 1d $(RFIN_DIR)/esd.md >> $(RFIN_DIR)/record.md
	mv $(RFIN_DIR)/record.md doc/records/rfin_load.md

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# Every configuration in signoff/ is run whole, even after a failed test.

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: netlists layout model $(LEF)
	@status=0; \
	tclsh tests/run.tcl || status=1; \
	$(MAKE) --no-print-directory rules || status=1; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
