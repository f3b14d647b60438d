# itail.tcl: the core's settled tail current, VCM and TAIL voltage (the model bench's core
# simulation, benches/model_core.sp).
#
#   tclsh meas/itail.tcl raw=FILE tail=VEC vcm=VEC vtail=VEC [span=10e-6] [tol=2e-3]
#       [plot=NAME|INDEX]
#
# Each is the mean over the record's last `span` seconds (a whole number of clock periods);
# the tail current must be positive and its mean may differ from that over the span
# before by at most tol (a fraction), else the core has not settled and the run fails.
#
# Prints: itail_ua (the tail current, uA), itail_drift_pct (its change from the span
# before, %), vcm_v, vtail_v.

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require tunella::meas
source [file join [file dirname [file normalize [info script]]] lib model.tcl]
namespace path ::tunella::meas

main [info script] {
    set arg [parse_args $argv {raw tail vcm vtail} {span 10e-6 tol 2e-3 plot ""}]
    set span [number [dict get $arg span] span]
    set tol [number [dict get $arg tol] tol]
    set names [lmap key {tail vcm vtail} {dict get $arg $key}]
    lassign [transient [dict get $arg raw] $names [dict get $arg plot]] plot t
    lassign [settled_mean $t [vector $plot [dict get $arg tail]] $span $tol] itail drift
    if {!($itail > 0)} {
        error "the tail current's mean is [format %.4g $itail] A: not positive (is the\
                zero-volt source in the tail turned the wrong way?)"
    }
    set t1 [lindex $t end]
    set t0 [expr {$t1 - $span}]
    set vcm [window_mean $t [vector $plot [dict get $arg vcm]] $t0 $t1]
    set vtail [window_mean $t [vector $plot [dict get $arg vtail]] $t0 $t1]
    figure itail_ua [expr {1e6 * $itail}] %.6g
    figure itail_drift_pct [expr {100.0 * $drift}] %.4g
    figure vcm_v $vcm %.6g
    figure vtail_v $vtail %.6g
}
