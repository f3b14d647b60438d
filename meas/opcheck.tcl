# opcheck.tcl: whether ngspice's operating point converged by itself.
#
#   tclsh meas/opcheck.tcl log=FILE
#
# Reads an ngspice log. ngspice tries the matrix, then gmin stepping, then source
# stepping; when all fail it falls back to a transient "operating point", which can leave
# latches metastable and nodes unsettled. The run fails (exit 1, no figure) if the log
# shows that fallback, or shows no analysis at all. Otherwise prints op_converged = 1.

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require tunella::meas
namespace path ::tunella::meas

main [info script] {
    set arg [parse_args $argv {log} {}]
    set path [dict get $arg log]
    if {![file readable $path]} {
        error "cannot read the log $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    if {![regexp {Doing analysis at TEMP} $text]} {
        error "$path shows no analysis"
    }
    if {[regexp -nocase {transient op (started|finished)|transient operating point} $text]} {
        error "the operating point did not converge: ngspice fell back to a transient one"
    }
    if {[regexp -nocase {source stepping failed|no convergence in .*operating point|doAnalyses: .*failed} $text]} {
        error "the operating point did not converge"
    }
    figure op_converged 1 %d
}
