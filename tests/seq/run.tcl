#!/usr/bin/env tclsh
# Runs the seq_wake hand tests:  tclsh tests/seq/run.tcl ?cosim? ?gates? ?idd?
#   cosim  seq_wake_cosim_tb.spice  behavioural view (d_cosim on Icarus)
#   gates  seq_wake_gates_tb.spice  gate-level view, typical corner
#   idd    seq_wake_gates_idd.spice gate-level supply currents, ff 1.32 V 70 C
# Default: cosim gates. Needs `make seq` first and PDK_ROOT. Work files go to
# build/seq_test/. Prints each deck's seq_check and seq_idd lines; exits 1 if
# a deck fails, stops early, or prints no failure count.

set here [file normalize [file dirname [info script]]]
set root [file normalize [file join $here .. ..]]
set work [file join $root build seq_test]
if {![info exists ::env(PDK_ROOT)]} { puts stderr "run.tcl: PDK_ROOT is not set"; exit 1 }
set decks {cosim seq_wake_cosim_tb.spice gates seq_wake_gates_tb.spice idd seq_wake_gates_idd.spice}
set which [expr {[llength $argv] ? $argv : {cosim gates}}]

proc slurp {path} { set f [open $path r]; set t [read $f]; close $f; return $t }
proc spit {path text} { file mkdir [file dirname $path]; set f [open $path w]; puts -nonewline $f $text; close $f }

# .spiceinit with the kit's OSDI models; ngspice reads it from SPICE_USERINIT_DIR.
set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
set init "set num_threads=1\nset ng_nomodcheck\n"
foreach m {psp103 psp103_nqs r3_cmc mosvar} { append init "osdi [file join $osdi $m.osdi]\n" }
spit [file join $work init .spiceinit] $init
set ::env(SPICE_USERINIT_DIR) [file join $work init]

# The behavioural view names the compiled RTL as $ROOT/build/seq_wake.vvp:
# a copy with $ROOT replaced sits in a mirror of the tree, so that the test
# deck's relative .include finds it.
set mirror [file join $work tree]
spit [file join $mirror spice seq_wake_cosim.spice] \
    [string map [list {$ROOT} $root] [slurp [file join $root spice seq_wake_cosim.spice]]]
spit [file join $mirror tests seq seq_wake_cosim_tb.spice] [slurp [file join $here seq_wake_cosim_tb.spice]]

set bad 0
foreach name $which {
    if {![dict exists $decks $name]} { puts stderr "run.tcl: unknown test $name"; exit 1 }
    set deck [dict get $decks $name]
    set dir [expr {$name eq "cosim" ? [file join $mirror tests seq] : $here}]
    set log [file join $work [file rootname $deck].log]
    set t0 [clock seconds]
    set rc [catch {exec sh -c "cd '$dir' && ngspice -b '$deck' > '$log' 2>&1"} msg]
    set out [slurp $log]
    set dt [expr {[clock seconds] - $t0}]
    puts "== $name ($deck, $dt s, log [file tail $log])"
    set fails -1
    foreach line [split $out \n] {
        if {[regexp {^(seq_check|seq_idd):} $line]} { puts "   $line" }
        regexp {^seq_check: failures = ([0-9]+)} $line -> fails
    }
    if {[regexp {Timestep too small[^\n]*} $out stop]} { puts "   stopped: $stop"; set fails -1 }
    if {$fails != 0} { incr bad }
}
exit [expr {$bad ? 1 : 0}]
