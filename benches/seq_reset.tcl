# seq_reset.tcl: the Icarus reset test of seq_wake, a command bench of signoff (no corners).
#
#   tclsh benches/seq_reset.tcl ?views=rtl,gates? ?scenarios=en_low,bias_low,bias_high?
#                               ?rtl=FILE? ?gates=FILE? ?routed=FILE? ?work=DIR?
#
# Runs in the project's root (this script's folder's parent); relative paths are taken from
# there. Compiles benches/seq_reset_tb.sv with each view of seq_wake and runs every scenario
# of the testbench on it, each from an all-unknown power-up (vvp, one run a scenario). Views:
#   rtl     rtl/seq_wake.sv
#   gates   build/seq_wake_gates.v (make seq), on the kit's sg13g2_stdcell Verilog models
#   routed  build/seq_wake_routed.v (make flow), on the same models
# The kit's models are compiled without -gspecify: their zero delays and timing checks are
# left out (Icarus reads the checks' delayed signals as the signals themselves) and only
# their function, with its unknown-state pessimism, is simulated. A netlist older than
# rtl/seq_wake.sv is refused.
#
# Prints a line for each run, then the figures: failures (all views; the row's figure),
# checks, and VIEW_failures for each view. Work files go to $SIGNOFF_DIR (under signoff),
# else work=DIR, else build/seq_reset. A compile error, a run that stops before its last
# line, or a missing file ends the command with a line "error: ..." on stderr, exit 1 and no
# figure.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
proc fail {msg} {
    puts stderr "error: seq_reset.tcl: $msg"
    exit 1
}

# ---- Arguments. ----
set opts [dict create views rtl,gates scenarios en_low,bias_low,bias_high \
              rtl rtl/seq_wake.sv gates build/seq_wake_gates.v routed build/seq_wake_routed.v \
              work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/seq_reset"}]]
foreach arg $argv {
    if {![regexp {^(\w+)=(.*)$} $arg -> key value] || ![dict exists $opts $key]} {
        fail "unknown argument '$arg' (views= scenarios= rtl= gates= routed= work=)"
    }
    dict set opts $key $value
}
set views [split [dict get $opts views] ,]
set scenarios [split [dict get $opts scenarios] ,]
if {![llength $views] || ![llength $scenarios]} { fail "no view or no scenario given" }
set work [file normalize [dict get $opts work]]
set tb [file join $root benches seq_reset_tb.sv]
set rtl [file normalize [dict get $opts rtl]]

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on the path" }
}
if {![file readable $tb]} { fail "cannot read $tb" }

# ---- The sources of each view. ----
proc kit_models {} {
    global env
    if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
    set dir [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set files [list [file join $dir sg13g2_udp.v] [file join $dir sg13g2_stdcell.v]]
    foreach f $files {
        if {![file readable $f]} { fail "cannot read the kit's model $f" }
    }
    return $files
}
proc netlist {path made_by} {
    global rtl
    set path [file normalize $path]
    if {![file readable $path]} { fail "cannot read $path (make $made_by)" }
    if {[file readable $rtl] && [file mtime $path] < [file mtime $rtl]} {
        fail "$path is older than [file tail $rtl] (make $made_by)"
    }
    return $path
}
set sources [dict create]
foreach view $views {
    switch -- $view {
        rtl {
            if {![file readable $rtl]} { fail "cannot read $rtl" }
            dict set sources rtl [list $rtl]
        }
        gates  { dict set sources gates  [list [netlist [dict get $opts gates] seq] {*}[kit_models]] }
        routed { dict set sources routed [list [netlist [dict get $opts routed] flow] {*}[kit_models]] }
        default { fail "unknown view '$view' (rtl, gates, routed)" }
    }
}

proc slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Runs a command with its output into a log; returns the exit code (a time-out is 124).
proc run_logged {log args} {
    set rc [catch {exec timeout 120 {*}$args > $log 2>@1} msg options]
    if {!$rc} { return 0 }
    set ec [dict get $options -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [lindex $ec 2] }
    fail "cannot run [lindex $args 0]: $msg"
}

# ---- Compile and run. ----
file mkdir $work
set total 0
set total_checks 0
set per_view [dict create]
foreach view $views {
    set vvp [file join $work seq_reset_$view.vvp]
    set log [file join $work seq_reset_$view.compile.log]
    file delete $vvp
    set rc [run_logged $log iverilog -g2012 -s seq_reset_tb -o $vvp $tb {*}[dict get $sources $view]]
    # The kit's specify blocks hold conditional edge paths that Icarus declines ("sorry:
    # ifnone ..."); they are timing only and are not compiled without -gspecify.
    set other [lmap line [split [string trim [slurp $log]] \n] {
        if {$line eq "" || [string match "*sorry: ifnone with an edge-sensitive path is not supported.*" $line]} continue
        set line
    }]
    if {$rc != 0 || ![file exists $vvp]} {
        fail "iverilog failed on the $view view (exit $rc; $log): [lindex $other 0]"
    }
    if {[llength $other]} {
        fail "iverilog warned on the $view view ($log): [lindex $other 0]"
    }
    set vf 0
    foreach scenario $scenarios {
        set log [file join $work seq_reset_${view}_$scenario.log]
        set rc [run_logged $log vvp -n $vvp +scenario=$scenario]
        set text [slurp $log]
        if {$rc != 0} { fail "vvp exited with $rc on $view/$scenario ($log)" }
        if {[regexp -line {^seq_reset_tb: ERROR (.*)$} $text -> why]} {
            fail "the testbench stopped on $view/$scenario: $why"
        }
        set done [regexp -all -line \
            "^seq_reset_tb: scenario=$scenario checks=(\[0-9\]+) failures=(\[0-9\]+) done\$" $text]
        if {$done != 1} { fail "no last line in the run $view/$scenario ($log)" }
        regexp -line "^seq_reset_tb: scenario=$scenario checks=(\[0-9\]+) failures=(\[0-9\]+) done\$" \
            $text -> checks failures
        if {$checks == 0} { fail "the run $view/$scenario checked nothing ($log)" }
        set listed [regexp -all -line {^seq_reset_tb: FAIL } $text]
        if {$listed != min($failures, 20)} {
            fail "the run $view/$scenario counts $failures failures and lists $listed ($log)"
        }
        puts "seq_reset: $view $scenario: $checks checks, $failures failures"
        foreach line [split $text \n] {
            if {[regexp {^seq_reset_tb: (FAIL .*|note: .*)$} $line -> what]} {
                puts "seq_reset:   $what"
            }
        }
        incr vf $failures
        incr total $failures
        incr total_checks $checks
    }
    dict set per_view $view $vf
}

puts "failures = $total"
puts "checks = $total_checks"
dict for {view n} $per_view {
    puts "${view}_failures = $n"
}
exit 0
