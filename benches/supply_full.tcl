# supply_full.tcl: the active supply current in one whole-macro transient against the CI
# bench's two parts (make supply-full; not part of CI: about 25 min of two threads at tt).
#
#   tclsh benches/supply_full.tcl [config=signoff/tunella.toml] [out=build/supply_full]
#
# First runs the supply bench at the typical corner through signoff (signoff sim CONFIG supply
# --corner tt: benches/supply.tcl, the macro with seq_wake in d_cosim plus seq_wake's routed
# netlist alone), which gives idd_ua and leaves the corner's header and netlist in its folder;
# then, with that header and netlist, benches/supply_full.sp: the whole macro with the routed
# netlist at transistor level in one transient, which gives idd_full_ua over the same window
# (and idd_full_2_12_ua over the window it had as the CI bench). Prints the three, both
# READY times, and diff_pct = 100 (idd_ua / idd_full_ua - 1); writes them to OUT/figures.txt.
# Any failed run or missing figure ends it with one error line and a non-zero exit.

set root [pwd]
lappend auto_path [file join $root meas lib]
package require tunella::meas
source [file join $root meas lib runs.tcl]
namespace path ::tunella::meas

proc fail {text} {
    puts stderr "error: supply_full.tcl: $text"
    exit 1
}

if {[catch {parse_args $argv {} {config signoff/tunella.toml out build/supply_full}} arg]} {
    fail $arg
}
set config [dict get $arg config]
set out [dict get $arg out]

if {[catch {signoff_sim $root $config supply} got]} {
    fail $got
}
lassign $got top text
if {[catch {summary_figure $text idd_ua} idd] || [catch {summary_figure $text t_ready_us} t_ready]} {
    fail "the supply bench printed no idd_ua or t_ready_us"
}
set sim [file join $top spec supply tt]
foreach path [list [file join $sim header.spice] [file join $sim cells.spice] [file join $top spice .spiceinit]] {
    if {![file readable $path]} {
        fail "signoff sim left no $path"
    }
}
# ngspice's start-up file of that run (the kit's OSDI models, the run's settings)
set env(SPICE_USERINIT_DIR) [file join $top spice]

set run [file normalize [file join $root $out]]
file mkdir $run
set body [flatten_deck [file join $root benches supply_full.sp] $root]
set f [open [file join $run supply_full.sp] w]
puts -nonewline $f [deck_text "supply_full.sp at tt for make supply-full" \
    [Slurp [file join $sim header.spice]] [file join $sim cells.spice] {} $body]
close $f
puts "== ngspice supply_full.sp (the whole macro, one transient; about 20 min)"
if {[catch {run_ngspice $run supply_full.sp} text]} {
    fail $text
}
if {[catch {read_figures $text {idd_full_ua idd_full_2_12_ua t_ready_us}} full]} {
    fail "supply_full.sp: $full"
}
set lines [list "# make supply-full (benches/supply_full.tcl), at tt" \
    [format "idd_ua = %.6g" $idd] \
    [format "t_ready_us = %.6g" $t_ready] \
    [format "idd_full_ua = %.6g" [dict get $full idd_full_ua]] \
    [format "idd_full_2_12_ua = %.6g" [dict get $full idd_full_2_12_ua]] \
    [format "t_ready_full_us = %.6g" [dict get $full t_ready_us]] \
    [format "diff_pct = %.3f" [expr {100.0 * ($idd / [dict get $full idd_full_ua] - 1.0)}]]]
set f [open [file join $run figures.txt] w]
puts $f [join $lines \n]
close $f
puts [join [lrange $lines 1 end] \n]
