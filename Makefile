# ==============================================================================
# Makefile    Netlists, benches and tests of the UWB LNA
# ==============================================================================

CELLS    := lna_cascode lna_follower lna_bias
BENCHES  := sp noise power startup tran
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG   := signoff/lna.toml

# ------------------------------------------------------------------------------
# Ladder synthesis
# ------------------------------------------------------------------------------
# Ls is a design value (50 ohm = 2 pi fT Ls), not a ladder element.

LADDER_ARGS := -f1 3.0e9 -f2 11.0e9 -ripple 0.1 -order 3 -r0 50 -ls 0.3e-9

.PHONY: all netlists ladder benches plots rules test clean

all: netlists benches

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
# Benches at the typical corner
# ------------------------------------------------------------------------------

# A missed row does not stop the others, and the tables are printed at the end.

benches: netlists
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt --samples 0; \
	done; \
	for bench in $(BENCHES); do \
	    echo; echo "== $$bench"; cat build/signoff/lna.sim.$$bench/spec/table.md; \
	done

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
# Drawn with gnuplot from the folders of the last signoff run, so run
# make test first.

plots:
	tclsh scripts/plots.tcl build/signoff/lna doc/img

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
# Tests and sign-off
# ------------------------------------------------------------------------------

# Every configuration in signoff/ is run whole, even after a failed test.

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: netlists
	@status=0; \
	tclsh tests/run.tcl || status=1; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
