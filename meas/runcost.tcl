# runcost.tcl: what each bench's runs cost in a signoff run, for the README's table.
#
#   tclsh meas/runcost.tcl root=DIR [out=FILE]
#
# DIR is a signoff run's folder (build/signoff/NAME). signoff writes each run's command
# file (run.log.cmd) when the run starts and its log (run.log) until it ends, so the
# difference of their modification times is the run's wall time, to the second. Runs are
# grouped by their path under DIR less the last folder (the corner or sample), e.g.
# spec/corner, faults/cmfb_polarity/spec/cmfb: the group's runs, their total and their
# longest wall time. A run with one of the two files and not the other, a log older than
# its command file, or no run at all is an error. Writes the table (markdown) to OUT when
# given.
#
# Prints: runs (in all), run_s (the sum of the runs' wall times), longest_s.

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require tunella::meas
namespace path ::tunella::meas

# Every folder under dir (itself included) that holds run.log.cmd or run.log.
proc run_dirs {dir} {
    set out {}
    if {[file exists [file join $dir run.log.cmd]] || [file exists [file join $dir run.log]]} {
        lappend out $dir
    }
    foreach sub [lsort [glob -nocomplain -types d -directory $dir *]] {
        lappend out {*}[run_dirs $sub]
    }
    return $out
}

main [info script] {
    set arg [parse_args $argv {root} {out ""}]
    set root [file normalize [dict get $arg root]]
    if {![file isdirectory $root]} {
        error "no folder $root"
    }
    set groups {}
    set total 0
    set longest 0
    set count 0
    foreach dir [run_dirs $root] {
        set cmd [file join $dir run.log.cmd]
        set log [file join $dir run.log]
        foreach f [list $cmd $log] {
            if {![file exists $f]} {
                error "[file tail $f] is missing in $dir"
            }
        }
        set s [expr {[file mtime $log] - [file mtime $cmd]}]
        if {$s < 0} {
            error "run.log in $dir is older than its command file"
        }
        set rel [file split [string range $dir [string length $root] end]]
        set rel [lrange [lsearch -all -inline -not -exact $rel /] 0 end-1]
        set group [expr {[llength $rel] ? [join $rel /] : "."}]
        dict lappend groups $group $s
        incr total $s
        incr count
        set longest [expr {max($longest, $s)}]
    }
    if {!$count} {
        error "no run under $root"
    }
    if {[dict get $arg out] ne ""} {
        set f [open [dict get $arg out] w]
        puts $f "| runs of | runs | wall, sum (s) | wall, longest (s) |"
        puts $f "|---|---|---|---|"
        foreach group [lsort [dict keys $groups]] {
            set list [dict get $groups $group]
            puts $f "| $group | [llength $list] | [tcl::mathop::+ {*}$list] |\
                     [tcl::mathfunc::max {*}$list] |"
        }
        close $f
    }
    figure runs $count %d
    figure run_s $total %d
    figure longest_s $longest %d
}
