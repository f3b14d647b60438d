# supply.tcl: the macro's active supply current, a command bench of signoff (row active_current).
#
#   tclsh benches/supply.tcl        (run by signoff, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
#                                    SIGNOFF_DIR and SIGNOFF_VDD set; from the project's root)
#
# The current is measured in two parts, two ngspice runs side by side (two processes, one
# thread each), with the corner's models, supply and netlist:
#   1. benches/supply_macro.sp: the whole macro with seq_wake in Icarus (d_cosim, which draws
#      no current), zero input: VDD's mean current over the 5 us (10 clock periods) from 1 us
#      after READY rises, idd_macro_ua; VDDA's mean there, vdda_v;
#   2. benches/supply_logic.sp: seq_wake's routed netlist at transistor level on its own
#      supply, woken by the macro's clock, EN and a stand-in BIAS_OK: the mean current of its
#      supply, idd_logic_ua, and of its clock input, idd_clock_pin_ua, over the same window
#      after its own READY (design review DR-3).
# idd_ua is their sum (supply_total, meas/lib/figures.tcl), which also requires READY to
# rise in the two runs within a quarter of a clock period. Prints idd_ua, the three parts,
# t_ready_us (the macro's) and vdda_drop_mv (VDD less VDDA in the window: the header's drop,
# which the logic's run, at VDD, leaves out).
# Why two parts: with the kit's cells at transistor level a whole-macro transient needs
# reltol 1e-4 throughout and took 19 to 21 min at tt (benches/supply_full.sp, make
# supply-full, which runs both and compares them; docs/failures.md); the macro alone runs
# with the other decks' options, and the logic alone keeps reltol 1e-4.
# Any ngspice error, a missing figure or a failed check ends the command with a non-zero exit
# and no idd_ua.

set root [pwd]
lappend auto_path [file join $root meas lib]
package require tunella::meas
source [file join $root meas lib runs.tcl]
namespace path ::tunella::meas
require_env supply.tcl {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}
set dir $env(SIGNOFF_DIR)

proc fail {text} {
    puts stderr "error: supply.tcl: $text"
    exit 1
}

# seq_wake's routed netlist must find every cell it calls in the netlist signoff gives
# (signoff/tunella.toml lists them for this bench).
set routed [file join $root build seq_wake_routed.spice]
if {![file readable $routed]} {
    fail "no $routed (make flow)"
}
set missing [missing_cells [Slurp $routed] [Slurp $env(SIGNOFF_NETLIST)]]
if {[llength $missing]} {
    fail "seq_wake's routed netlist calls [join $missing {, }], which the bench's netlist\
            lacks (the cell list of the supply bench in signoff/tunella.toml)"
}

set header [Slurp $env(SIGNOFF_HEADER)]
set runs {}
foreach part {macro logic} {
    set run [file join $dir $part]
    file mkdir $run
    set body [join [flatten_deck [file join $root benches supply_$part.sp] $root] \n]
    if {$part eq "macro"} {
        set body [icarus_local $body $run $root]
    }
    set f [open [file join $run supply_$part.sp] w]
    puts -nonewline $f [deck_text "supply_$part.sp for the supply bench" $header \
        $env(SIGNOFF_NETLIST) {} [split $body \n]]
    close $f
    lappend runs [list $run supply_$part.sp]
}
if {[catch {run_ngspice_side_by_side $runs} texts]} {
    fail $texts
}

set figs {}
foreach part {macro logic} text $texts names {
    {idd_macro_ua t_ready_us vdda_v}
    {idd_logic_ua idd_clock_pin_ua t_ready_us}
} {
    if {[catch {read_figures $text $names} got]} {
        fail "the $part part: $got; see [file join $dir $part run.log]"
    }
    dict set figs $part $got
}

set macro [dict get $figs macro]
set logic [dict get $figs logic]
if {[catch {supply_total [dict get $macro idd_macro_ua] [dict get $logic idd_logic_ua] \
        [dict get $logic idd_clock_pin_ua] [dict get $macro t_ready_us] \
        [dict get $logic t_ready_us]} total]} {
    fail $total
}
puts [format "idd_ua = %.6g" $total]
puts [format "idd_macro_ua = %.6g" [dict get $macro idd_macro_ua]]
puts [format "idd_logic_ua = %.6g" [dict get $logic idd_logic_ua]]
puts [format "idd_clock_pin_ua = %.6g" [dict get $logic idd_clock_pin_ua]]
puts [format "t_ready_us = %.6g" [dict get $macro t_ready_us]]
puts [format "vdda_drop_mv = %.4g" [expr {($env(SIGNOFF_VDD) - [dict get $macro vdda_v]) * 1e3}]]
