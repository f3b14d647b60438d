# seq_flow.tcl: seq_wake through the stock ORFS flow on sg13g2_stdcell, a command bench of
# signoff (no corners), and the make target that writes the routed netlist.
#
#   tclsh flow/seq_flow.tcl ?work=DIR? ?out=DIR? ?reuse=1?
#
# Runs in the project's root (this script's folder's parent); relative paths count from
# there. The flow is the kit's stock ORFS ($FLOW_HOME, platform ihp-sg13g2) with
# flow/config.mk as its design and flow/seq_wake.sdc as its constraints, from the project's
# gate netlist build/seq_wake_gates.v (make seq), in DIR ($SIGNOFF_DIR under signoff, else
# work=DIR, else build/flow), on one thread: `make finish drc` (drc: the platform's KLayout
# deck on the final GDS), one make so that no step runs twice. reuse=1 measures a flow
# already run in DIR. Then, from the flow's results (readers in flow/reports.tcl):
#   violations       detailed routing's DRC violations (5_route_drc.rpt), antenna
#                    violations after routing (the routing log's check_antennas) and
#                    KLayout DRC markers (6_drc.lyrdb), added up; each is printed as well.
#                    The deck's density rules (a layer's density over the die, or over
#                    800 x 800 um windows of the chip) are the chip's, judged once the
#                    chip is filled, not on a 94 um block alone. Their markers are
#                    printed as density_markers and are not counted (signoff's own block
#                    decks leave density out unless [decks] density is set).
#   worst_slack_ns   the least setup or hold slack at the slow and at the fast corner, each
#                    timed in its own OpenROAD session with only that corner's library,
#                    the SDC (with its 5 % derate and the clock propagated) and the
#                    flow's extracted parasitics (6_final.spef)
#   electrical_violations  Liberty's slew, capacitance and fanout limits (fanout 8) broken,
#                    at both corners, from the same sessions
#   flow_s           the flow's wall time (make finish drc), seconds (0 with reuse=1)
# also cells and fill_cells (instances), cell_area_um2 (the flow's design area, fill left
# out), die_width_um and die_height_um; and the routed netlist with every cell the flow
# placed (fill too), DIR/seq_wake_routed.v, and its SPICE DIR/seq_wake_routed.spice
# (flow/v2spice.tcl); with out=DIR2 both are also copied into DIR2. A step that fails, a
# report that is missing or that does not read as expected, or a slack that is not a
# number ends the command with a line "error: ..." on stderr, exit 1 and no figure.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
proc fail {msg} {
    puts stderr "error: seq_flow.tcl: $msg"
    exit 1
}

set opts [dict create out "" reuse 0 \
              work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/flow"}]]
foreach arg $argv {
    if {![regexp {^(\w+)=(.*)$} $arg -> key value] || ![dict exists $opts $key]} {
        fail "unknown argument '$arg' (work= out= reuse=)"
    }
    dict set opts $key $value
}
set work [file normalize [dict get $opts work]]
set out [dict get $opts out]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
foreach tool {make openroad klayout timeout} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on the path" }
}
set gates [file join $root build seq_wake_gates.v]
set rtl [file join $root rtl seq_wake.sv]
if {![file readable $gates]} { fail "cannot read $gates (make seq)" }
if {[file mtime $gates] < [file mtime $rtl]} { fail "$gates is older than rtl/seq_wake.sv (make seq)" }

proc slurp {path} {
    if {[catch {open $path r} f]} { fail "cannot read $path" }
    set text [read $f]
    close $f
    return $text
}
proc spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Runs a command in DIR with its output into LOG, within LIMIT seconds; fails on a non-zero
# exit (124: the time limit) with the log's last lines.
proc step {what dir log limit args} {
    set rc [catch {exec sh -c "cd '$dir' && exec timeout $limit \"\$@\" > '$log' 2>&1" sh {*}$args} msg options]
    if {$rc} {
        set ec [dict get $options -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "?"}]
        set tail [lrange [split [string trim [slurp $log]] \n] end-3 end]
        fail "$what failed (exit $code; $log): [join $tail { | }]"
    }
}

source [file join $root flow reports.tcl]
proc measure {what args} {
    if {[catch {uplevel 1 $args} result]} { fail "$what: $result" }
    return $result
}

# ---- The flow. ----
# A fresh run: the flow's own folders are emptied first. Make's variables from a calling
# make (jobs, levels) are not passed on.
file mkdir $work
set flow_s 0
if {![dict get $opts reuse]} {
    foreach sub {logs objects reports results} { file delete -force [file join $work $sub] }
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} { catch {unset env($name)} }
    set t0 [clock milliseconds]
    step "the flow (make finish drc)" $work [file join $work flow.log] 1800 \
        make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=1 finish drc
    set flow_s [expr {([clock milliseconds] - $t0) / 1000.0}]
}

set tail ihp-sg13g2/seq_wake/base
set results [file join $work results $tail]
set reports [file join $work reports $tail]
set logs [file join $work logs $tail]

# ---- Violations, from the flow's reports. ----
set route_log [file join $logs 5_2_route.log]
set route_drc [measure "routing DRC" ::seqflow::route_drc [file join $reports 5_route_drc.rpt] $route_log]
set antenna [measure "antennas" ::seqflow::antennas [file join $reports drt_antennas.log] $route_log]
set drc [measure "KLayout DRC" ::seqflow::klayout [file join $reports 6_drc.lyrdb]]
set violations [expr {$route_drc + $antenna + [dict get $drc markers]}]

# ---- Timing: each corner in its own session. ----
set odb [file join $results 6_final.odb]
set spef [file join $results 6_final.spef]
foreach f [list $odb $spef] {
    if {![file readable $f]} { fail "the flow wrote no [file tail $f] ($f)" }
}
set libdir [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
set libs [dict create slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib]
set slack [dict create]
set electrical 0
dict for {corner lib} $libs {
    set script [file join $work sta_$corner.tcl]
    spit $script [string map [list @CORNER@ $corner @ODB@ $odb @LIB@ [file join $libdir $lib] \
                                  @SDC@ [file join $root flow seq_wake.sdc] @SPEF@ $spef] {
# Generated by flow/seq_flow.tcl: seq_wake's routed timing at the @CORNER@ corner alone.
read_db @ODB@
read_liberty @LIB@
set ::clock_tree_built 1
read_sdc @SDC@
read_spef @SPEF@
puts "seq_flow: check_setup"
check_setup -verbose
puts "seq_flow: check_setup end"
puts "seq_flow: electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "seq_flow: electrical end"
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 4
puts "seq_flow: setup [format %.4f [sta::worst_slack -max]]"
puts "seq_flow: hold [format %.4f [sta::worst_slack -min]]"
puts "seq_flow: endpoints [llength [sta::endpoints]]"
}]
    set log [file join $work sta_$corner.log]
    step "timing at the $corner corner" $work $log 300 openroad -no_init -no_splash -threads 1 -exit $script
    set sta [measure "timing at the $corner corner" ::seqflow::sta $log]
    if {[dict get $sta endpoints] < 10} { fail "the $corner timing has only [dict get $sta endpoints] endpoints ($log)" }
    foreach check {setup hold} { dict set slack ${check}_$corner [dict get $sta $check] }
    incr electrical [dict get $sta electrical]
}
set worst [tcl::mathfunc::min {*}[dict values $slack]]

# ---- The routed netlist: every placed cell, fill too, and its SPICE. ----
set routed_v [file join $work seq_wake_routed.v]
set routed_sp [file join $work seq_wake_routed.spice]
set script [file join $work write_routed.tcl]
spit $script [string map [list @ODB@ $odb @V@ $routed_v] {
# Generated by flow/seq_flow.tcl: the routed netlist with every placed cell, and the die.
read_db @ODB@
write_verilog @V@
set die [[ord::get_db_block] getDieArea]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
puts "seq_flow: die [expr {double([$die dx]) / $dbu}] [expr {double([$die dy]) / $dbu}]"
}]
set log [file join $work write_routed.log]
step "writing the routed netlist" $work $log 120 openroad -no_init -no_splash -threads 1 -exit $script
if {![regexp {seq_flow: die ([0-9.]+) ([0-9.]+)} [slurp $log] -> die_w die_h]} {
    fail "no die size in $log"
}
step "the routed netlist's SPICE (flow/v2spice.tcl)" $work [file join $work v2spice.log] 60 \
    tclsh [file join $root flow v2spice.tcl] $routed_v $routed_sp flow/seq_flow.tcl
set cells 0
set fill 0
foreach {-> cell} [regexp -all -inline -line {^\s*(sg13g2_\w+)\s+\S+\s*\(} [slurp $routed_v]] {
    if {[string match sg13g2_fill_* $cell]} { incr fill } else { incr cells }
}
set final_log [file join $logs 6_report.log]
if {![regexp {Design area ([0-9.]+) um\^2} [slurp $final_log] -> cell_area]} {
    fail "no design area in $final_log"
}
if {$out ne ""} {
    file mkdir $out
    file copy -force $routed_v $routed_sp $out
}

# ---- Figures. ----
puts "route_drc_violations = $route_drc"
puts "antenna_violations = $antenna"
puts "klayout_drc_violations = [dict get $drc markers]"
puts "density_markers = [dict get $drc density]"
puts "violations = $violations"
foreach key {setup_slow hold_slow setup_fast hold_fast} {
    puts "${key}_slack_ns = [dict get $slack $key]"
}
puts "worst_slack_ns = $worst"
puts "electrical_violations = $electrical"
puts "cells = $cells"
puts "fill_cells = $fill"
puts "cell_area_um2 = $cell_area"
puts "die_width_um = $die_w"
puts "die_height_um = $die_h"
puts "flow_s = $flow_s"
exit 0
