# table.tcl: vectors of an ngspice raw file as a text table, for a plot script.
#
#   tclsh meas/table.tcl raw=FILE vectors=VEC,VEC,... out=FILE [every=1] [period=T]
#       [plot=NAME|INDEX]
#
# Writes OUT: a comment line naming the raw file and the columns, then one line a point:
# the plot's scale (time or frequency) and the real part of each vector, in order. With
# period=T (a transient; T in seconds, e.g. the clock's 500e-9) each line is instead one
# period: its end time and each vector's mean over it, the periods counted back from the
# record's end (as meas/wakeup.tcl averages the tails and the common mode). every=N keeps
# every N-th line (the first and the last always). The plot is the last that holds every
# vector (or plot=). A missing vector, an empty plot, a bad every= or period=, or a record
# shorter than one period is an error.
#
# Prints: points (the lines written), t_first and t_last (the scale's first and last value).

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require tunella::meas
namespace path ::tunella::meas

main [info script] {
    set arg [parse_args $argv {raw vectors out} {every 1 period "" plot ""}]
    set every [dict get $arg every]
    if {![string is integer -strict $every] || $every < 1} {
        error "every must be a whole number of at least 1, not '$every'"
    }
    set names [split [dict get $arg vectors] ,]
    if {![llength $names] || "" in $names} {
        error "vectors must name one or more vectors, comma-separated"
    }
    set plot [find_plot [raw_read [dict get $arg raw]] -select [dict get $arg plot] -vectors $names]
    set x [scale $plot]
    set n [llength $x]
    if {!$n} {
        error "the plot '[dict get $plot plotname]' holds no point"
    }
    set cols [lmap name $names {real_vector $plot $name}]
    if {[dict get $arg period] ne ""} {
        set period [number [dict get $arg period] period]
        if {[scale_name $plot] ne "time"} {
            error "period= needs a transient; the plot's scale is [scale_name $plot]"
        }
        check_record $x $x "the transient in [dict get $arg raw]"
        set ends [lmap p [period_means $x [lindex $cols 0] $period] {lindex $p 1}]
        set cols [lmap col $cols {
            lmap p [period_means $x $col $period] {lindex $p 2}
        }]
        set x $ends
        set n [llength $x]
    }
    set lines [list "# [scale_name $plot] [join $names { }] (meas/table.tcl, [file tail [dict get $arg raw]])"]
    for {set i 0} {$i < $n} {incr i} {
        if {$i % $every && $i != $n - 1} continue
        set row [list [format %.9g [lindex $x $i]]]
        foreach col $cols {
            lappend row [format %.7g [lindex $col $i]]
        }
        lappend lines [join $row " "]
    }
    set chan [open [dict get $arg out] w]
    puts $chan [join $lines \n]
    close $chan
    figure points [expr {[llength $lines] - 1}] %d
    figure t_first [lindex $x 0]
    figure t_last [lindex $x end]
}
