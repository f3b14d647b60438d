# Tunella: build and check.
#   make          the main job: netlists, the sequencer, then the whole macro at the
#                 typical corner (corner, hd3, noise, supply) with its figures
#   make test     tcltest, then signoff run on each configuration in signoff/, then
#                 the open items (signoff/pending)
#   make netlist  xschem netlists of the leaf cells into build/
#   make seq      the sequencer's views (Icarus, Yosys netlist, its SPICE)

SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ref_scbeta bias_dist gm_cell
NETLISTS := $(CELLS:%=build/%.spice)
MAIN_BENCHES := corner hd3 noise supply

.PHONY: all netlist seq main test tcltest signoff pending clean
all: main

netlist: $(NETLISTS)

build/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build -N $*.spice $< > build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/$*.xschem.log)" >&2; rm -f $@; exit 1; }

-include mk/seq.mk

main: netlist seq
	@for b in $(MAIN_BENCHES); do \
	    echo "== $$b (tt)"; \
	    signoff sim signoff/tunella.toml $$b --corner tt --samples 0 || exit 1; \
	done

test: tcltest signoff pending

tcltest:
	tclsh tests/all.tcl

signoff: netlist seq
	@status=0; for c in signoff/*.toml; do \
	    case $$c in *.limits.toml) continue;; esac; \
	    echo "== signoff run $$c"; \
	    signoff run $$c || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

clean:
	rm -rf build
