# pm.tcl: phase margins of loop gains from an .ac run.
#
#   tclsh meas/pm.tcl raw=FILE loops=NAME1,NAME2,... [plot=NAME|INDEX]
#
# Convention: every loop gain is a complex vector, named after its loop, in one complex
# plot whose scale is frequency: the last plot in the file, or the one plot= selects
# (an index from 0, or text in its Plotname or Title). The deck computes each vector
# with let, as the loop gain T defined so that a negative-feedback loop has T(0) real
# and positive: with the loop broken and a test source driving its input node x, the
# node y that the loop returns gives T = -v(y)/v(x). Several breaks of the loop (alter,
# one ac each) are gathered into the last plot with let, e.g.
#     let t_node1 = -ac1.v(y1)/ac1.v(x1)
#     write pm.raw t_node1 t_node2 ...
# For each loop: pm = 180 + phase(T) at the first frequency where |T| falls to 1, the
# phase unwrapped upward from the lowest swept frequency. A loop with |T(0)| <= 1 or
# Re T(0) <= 0 (positive feedback) has pm = -180. A sweep in which |T| never falls to 1
# is an error: an undecided margin is no pass.
#
# Prints: pm_<NAME>_deg for each loop (NAME with any non-word character as _), then
# pm_deg, the least of them.

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require tunella::meas
namespace path ::tunella::meas

main [info script] {
    set arg [parse_args $argv {raw loops} {plot ""}]
    set loops [lmap name [split [dict get $arg loops] ,] {
        set name [string trim $name]
        if {$name eq ""} {
            error "loops holds an empty name"
        }
        set name
    }]
    set plots [raw_read [dict get $arg raw]]
    set select [dict get $arg plot]
    if {$select eq ""} {
        set select [expr {[llength $plots] - 1}]
    }
    set plot [find_plot $plots -select $select -vectors $loops -complex 1 -scale frequency]
    set f [scale $plot]
    set least ""
    foreach name $loops {
        set label [regsub -all {\W} [string tolower $name] _]
        set margin [phase_margin $f [vector $plot $name]]
        set pm [dict get $margin pm]
        if {[dict get $margin reason] ne ""} {
            note "loop $name: [dict get $margin reason]"
        } else {
            note "loop $name: |T| falls to 1 at [format %.4g [dict get $margin fc]] Hz"
        }
        figure pm_${label}_deg $pm %.5g
        if {$least eq "" || $pm < $least} {
            set least $pm
        }
    }
    figure pm_deg $least %.5g
}
