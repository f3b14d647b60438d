# runcost.tcl: what each bench's runs cost in a signoff run, for the README's table.
#
#   tclsh meas/runcost.tcl root=DIR [out=FILE]
#
# DIR is a signoff run's folder (build/signoff/NAME). signoff writes each run's command
# file when the run starts and its log until it ends (run.log.cmd and run.log for a deck,
# command.log.cmd and command.log for a command bench), so the difference of their
# modification times is the run's wall time, to the second; the runs that a command bench
# makes inside its own folder are part of its run (their logs have no command file). Runs are
# grouped by their path under DIR less the last folder (the corner or sample), e.g.
# spec/corner, faults/cmfb_polarity/spec/cmfb: the group's runs, their total and their
# longest wall time. A command file without its log, a log older than its command file, or
# no run at all is an error. Writes the table (markdown) to OUT when
# given.
#
# Prints: runs (in all), run_s (the sum of the runs' wall times), longest_s.

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require tunella::meas
namespace path ::tunella::meas

# Every run under dir (itself included): a list of folder, command file and log. A command
# bench's folder is not searched further.
proc run_dirs {dir} {
    foreach stem {run command} {
        set cmd [file join $dir $stem.log.cmd]
        if {[file exists $cmd]} {
            return [list [list $dir $cmd [file join $dir $stem.log]]]
        }
    }
    set out {}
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
    foreach run [run_dirs $root] {
        lassign $run dir cmd log
        if {![file exists $log]} {
            error "[file tail $log] is missing in $dir"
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
