# Tunella: build and check.
#   make          the main job: netlists, the sequencer, then the whole macro at the
#                 typical corner (corner, hd3, noise, supply) with its figures
#   make test     tcltest, then signoff run on each configuration in signoff/, then
#                 the open items (signoff/pending)
#   make netlist  xschem netlists of the leaf cells into build/
#   make layout   the drawn core (layout/core.tcl in Magic) into build/core.gds
#   make seq      the sequencer's views (Icarus, Yosys netlist, its SPICE)

SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# Leaf cells that signoff lists; core's netlist holds its two blocks, ref_scbeta and bias_dist.
CELLS := core gm_cell
NETLISTS := $(CELLS:%=build/%.spice)
MAIN_BENCHES := corner hd3 noise supply

.PHONY: all deps netlist layout seq main test tcltest signoff pending clean
all: main

# Debian packages that the project calls (make, tcl), installed when missing; the design
# tools (ngspice, Icarus, Yosys, xschem, signoff) and the kit come with the machine.
deps:
	@for deb in make tcl; do \
	    dpkg-query -W -f='$${Status}' $$deb 2>/dev/null | grep -q "install ok installed" || \
	    { DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends $$deb || \
	      { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends $$deb; }; }; \
	done
	@for tool in ngspice iverilog yosys xschem magic signoff tclsh; do \
	    command -v $$tool >/dev/null || { echo "$$tool is not on the path" >&2; exit 1; }; done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "the kit is not at PDK_ROOT/ihp-sg13g2" >&2; exit 1; }

netlist: $(NETLISTS)

build/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build -N $*.spice $< > build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/$*.xschem.log)" >&2; rm -f $@; exit 1; }

build/core.spice: cells/ref_scbeta.sch cells/ref_scbeta.sym cells/bias_dist.sch cells/bias_dist.sym

# The drawn core: Magic draws it from the kit's device generators in build/layout (its .mag
# files and logs stay there) and writes build/core.gds, then extracts the netlist with
# parasitic capacitance that the benches simulate, build/core_ext.spice (layout/extract.tcl).
# Neither is ever committed.
layout: build/core.gds build/core_ext.spice

build/core.gds: layout/core.tcl
	@mkdir -p build/layout
	cd build/layout && CORE_GDS=$(CURDIR)/build/core.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/core.tcl > magic.log 2>&1
	@test -s $@ || { echo "magic wrote no build/core.gds (see build/layout/magic.log)" >&2; exit 1; }

build/core_ext.spice: build/core.gds layout/extract.tcl
	cd build/layout && CORE_EXT=$(CURDIR)/$@ magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/extract.tcl > extract.log 2>&1
	@grep -q '^\.subckt core ' $@ || { echo "magic wrote no core netlist (see build/layout/extract.log)" >&2; rm -f $@; exit 1; }

-include mk/seq.mk

main: deps netlist layout seq
	@for b in $(MAIN_BENCHES); do \
	    echo "== $$b (tt)"; \
	    signoff sim signoff/tunella.toml $$b --corner tt --samples 0 || exit 1; \
	done

# tcltest, then signoff run, whole, on each configuration in signoff/, then the open items;
# the open items are printed whatever the verdict, and any failure fails the target. The
# configurations run side by side (each sharing the machine's cores), each into its own log,
# printed whole when it ends.
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: deps netlist layout seq
	@status=0; \
	echo "== tcltest"; tclsh tests/all.tcl || status=1; \
	for c in $(CONFIGS); do \
	    n=$$(basename $$c .toml); \
	    ( signoff run $$c > build/signoff-run-$$n.log 2>&1; echo $$? > build/signoff-run-$$n.rc ) & \
	done; wait; \
	for c in $(CONFIGS); do \
	    n=$$(basename $$c .toml); \
	    echo "== signoff run $$c"; cat build/signoff-run-$$n.log; \
	    [ "$$(cat build/signoff-run-$$n.rc)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending (open items)"; cat signoff/pending; \
	exit $$status

tcltest:
	tclsh tests/all.tcl

signoff: netlist layout seq
	@status=0; for c in $(CONFIGS); do \
	    echo "== signoff run $$c"; \
	    signoff run $$c || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

clean:
	rm -rf build
