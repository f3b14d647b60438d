# Tests of the sequencer's reset test (benches/seq_reset.tcl, the seq_reset bench), run
# through tclsh as signoff runs it: on the project's RTL and gate netlist (build/: make seq
# first), on the slipped copies of the RTL in tests/cases/ (make_seq_cases.tcl), and on
# runs that must fail (one error line on stderr, exit 1, no figure).

source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::seq_reset_work [file join $::root build seq_reset_test]
file delete -force $::seq_reset_work
proc sr {args} {
    return [run ../benches/seq_reset.tcl work=$::seq_reset_work {*}$args]
}

test seq_reset-1.1 {the project's RTL and gate netlist pass every scenario} -body {
    set r [sr]
    list [fig $r failures] [fig $r rtl_failures] [fig $r gates_failures] \
         [expr {[fig $r checks] > 900}] \
         [regexp {gates bias_high: [0-9]+ checks, 0 failures\n[^\n]*note: outputs still unknown} \
              [dict get $r out]]
} -result {0 0 0 1 1}

test seq_reset-1.2 {READY one count early: failures in every scenario, exit 0} -body {
    set r [sr views=rtl rtl=[case seq_wake_short.sv]]
    # each count: READY high one edge early, and the clock stopped one edge early
    list [dict get $r code] [fig $r failures] \
         [regexp -all {FAIL [^\n]*expected rst_int=0 ready=0 clk_en=1 after 57 edges} [dict get $r out]] \
         [regexp -all {FAIL [^\n]*the gated clock rose 57 times after 58 edges, not 58} [dict get $r out]]
} -result {0 10 5 5}

test seq_reset-1.3 {outputs without the asynchronous reset: unknown while EN is low} -body {
    set r [sr views=rtl scenarios=en_low rtl=[case seq_wake_noreset.sv]]
    list [dict get $r code] [expr {[fig $r failures] > 0}] \
         [regexp {FAIL t=0\.5 ns unknown output at the hold point} [dict get $r out]]
} -result {0 1 1}

test seq_reset-1.4 {the clock-stop flop on the rising edge: a runt pulse after each READY} -body {
    set r [sr views=rtl rtl=[case seq_wake_runt.sv]]
    list [dict get $r code] [fig $r failures] \
         [regexp -all {FAIL [^\n]*runt clock pulse of 0\.0 ns \(CK1 high 230\.0 ns\)} [dict get $r out]]
} -result {0 15 5}

test seq_reset-1.5 {clk_en held at 1: the clock does not stop, in every count} -body {
    set r [sr views=rtl rtl=[case seq_wake_nostop.sv]]
    list [dict get $r code] [expr {[fig $r failures] > 100}] \
         [regexp -all {FAIL [^\n]*the gated clock rose 59 times after 59 edges, not 58} [dict get $r out]]
} -result {0 1 3}

test seq_reset-2.1 {a run cut short fails} -body {
    failed [sr views=rtl rtl=[case seq_wake_stop.sv]] {no last line in the run rtl/en_low}
} -result {1 0 1}

test seq_reset-2.2 {an unknown scenario fails} -body {
    failed [sr views=rtl scenarios=en_low,power_glitch] {stopped on rtl/power_glitch: unknown scenario}
} -result {1 0 1}

test seq_reset-2.3 {a missing netlist fails} -body {
    failed [sr views=gates gates=build/no_such_netlist.v] {cannot read .*no_such_netlist.v \(make seq\)}
} -result {1 0 1}

test seq_reset-2.4 {a netlist older than the RTL fails} -setup {
    file mkdir $::seq_reset_work
    set old [file join $::seq_reset_work old_gates.v]
    file copy -force [file join $::root build seq_wake_gates.v] $old
    file mtime $old [expr {[file mtime [file join $::root rtl seq_wake.sv]] - 60}]
} -body {
    failed [sr views=gates gates=$old] {old_gates.v is older than seq_wake.sv \(make seq\)}
} -result {1 0 1}

test seq_reset-2.5 {an unknown view or argument fails} -body {
    list [failed [sr views=rtl,layout] {unknown view 'layout'}] \
         [failed [sr speed=9] {unknown argument 'speed=9'}]
} -result {{1 0 1} {1 0 1}}

test seq_reset-2.6 {a netlist that does not compile fails} -setup {
    # a fresh copy, so that the case is not refused as older than the RTL (its checkout time
    # against rtl/seq_wake.sv's depends on the order git writes them)
    file mkdir $::seq_reset_work
    set bad [file join $::seq_reset_work seq_wake_badcell.v]
    file copy -force [case seq_wake_badcell.v] $bad
    file mtime $bad [clock seconds]
} -body {
    failed [sr views=gates gates=$bad] {iverilog failed on the gates view}
} -result {1 0 1}

cleanupTests
