# Synthesis of seq_wake to the IHP SG13G2 standard cells.
# Run from anywhere as:  TMPDIR=/tmp yosys -c flow/synth.tcl
# Reads rtl/seq_wake.sv, writes build/seq_wake_gates.v (paths from the
# project root, found from this script's place). Typical 1.2 V 25 C library.

yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "synth.tcl: PDK_ROOT is not set"
    exit 1
}
set lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
             sg13g2_stdcell_typ_1p20V_25C.lib]
set src [file join $root rtl seq_wake.sv]
set out [file join $root build seq_wake_gates.v]
file mkdir [file dirname $out]
# abc writes its scratch files under TMPDIR; a long TMPDIR makes it hang.
set ::env(TMPDIR) /tmp

# Cells the macro must not contain: clock gates (lgcp is dont_use in the kit
# and the plan clocks the block through a plain AND), scan flops, latches,
# tristate drivers, delay cells, and the physical-only cells (decap, fill,
# antenna, signal hold) that would only add leakage or belong to the layout.
set dont_use {
    sg13g2_lgcp_* sg13g2_slgcp_* sg13g2_sdf* sg13g2_dlh* sg13g2_dll*
    sg13g2_ebufn_* sg13g2_einvn_* sg13g2_dlygate* sg13g2_decap_*
    sg13g2_fill_* sg13g2_antennanp sg13g2_sighold
}
set du_args {}
foreach c $dont_use { lappend du_args -dont_use $c }

# The library as black boxes with pin directions, for the checks below.
read_liberty -lib $lib
read_verilog -sv $src
hierarchy -check -top seq_wake
synth -flatten -top seq_wake

# Flip-flops first (reset flops only; set flops are built from them with
# inverters), then the combinational logic through abc.
dfflibmap -liberty $lib {*}$du_args
abc -liberty $lib {*}$du_args
opt_clean -purge

# Constants come from tie cells, never from a rail tied to a gate.
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
# Bits become single wires and unused names go; a port still driven
# straight from another net then becomes a buffer, so that the netlist has
# no assign statements.
splitnets
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# Nothing generic and nothing from the dont_use list may remain.
check -assert
select -assert-none {t:$*}
foreach c $dont_use { select -assert-none t:$c }

tee -o [file join $root build seq_wake_synth_stat.txt] stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out
