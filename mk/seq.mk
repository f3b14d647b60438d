# seq_wake: behavioural (Icarus, for d_cosim) and gate-level views.
# Included by the project Makefile; paths from the project root.
# Needs PDK_ROOT (the kit) in the environment.

SEQ_RTL := rtl/seq_wake.sv

build/seq_wake.vvp: $(SEQ_RTL)
	@mkdir -p build
	iverilog -g2012 -s seq_wake -o $@ $(SEQ_RTL)

# abc hangs when TMPDIR is long: run yosys with TMPDIR=/tmp.
build/seq_wake_gates.v: $(SEQ_RTL) flow/synth.tcl
	@mkdir -p build
	TMPDIR=/tmp yosys -q -l build/seq_wake_synth.log -c flow/synth.tcl

build/seq_wake_gates.spice: build/seq_wake_gates.v flow/v2spice.tcl
	tclsh flow/v2spice.tcl build/seq_wake_gates.v $@

.PHONY: seq seq_test seq_idd
seq: build/seq_wake.vvp build/seq_wake_gates.v build/seq_wake_gates.spice

# Hand tests of both views (tests/seq/); seq_idd is the supply-current deck.
seq_test: seq
	tclsh tests/seq/run.tcl cosim gates

seq_idd: seq
	tclsh tests/seq/run.tcl idd
