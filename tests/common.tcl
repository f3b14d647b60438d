# Shared by the measurement suite's test files: paths, the library, and running a
# script of meas/ through tclsh, as a bench runs it, with its figures, stderr and exit code.

package require tcltest 2.5
namespace import ::tcltest::*

set ::root [file dirname [file dirname [file normalize [info script]]]]
set ::cases [file join $::root tests cases]
lappend auto_path [file join $::root meas lib]
package require tunella::meas
namespace path ::tunella::meas

proc case {name} {
    return [file join $::cases $name]
}

# run SCRIPT ARG... -> dict code out err figures (a dict name -> number, read from
# stdout and stderr alike, as signoff reads them: every line "name = value").
proc run {script args} {
    set out [file tempfile outname]
    close $out
    set err [file tempfile errname]
    close $err
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::root meas $script] {*}$args \
                    > $outname 2> $errname} message options]} {
        set ec [dict get $options -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} {
            file delete $outname $errname
            error $message
        }
        set code [lindex $ec 2]
    }
    foreach var {out err} name [list $outname $errname] {
        set chan [open $name r]
        set $var [read $chan]
        close $chan
        file delete $name
    }
    set figures {}
    foreach line [split "$out\n$err" \n] {
        if {[regexp {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)} $line -> name value]} {
            dict lappend figures [string tolower $name] $value
        }
    }
    return [dict create code $code out $out err $err figures $figures]
}

# The value of one figure of a run that must have succeeded and printed it once.
proc fig {result name} {
    if {[dict get $result code] != 0} {
        error "the run failed: [string trim [dict get $result err]]"
    }
    set values [dict get [dict get $result figures] $name]
    if {[llength $values] != 1} {
        error "figure $name printed [llength $values] times"
    }
    return [lindex $values 0]
}

# A failed run: "code nofigures errorline" with the stderr's error line matched
# against a pattern, e.g. {1 0 1}.
proc failed {result pattern} {
    set lines [lmap line [split [string trim [dict get $result err]] \n] {
        if {![string match "error: *" $line]} continue
        set line
    }]
    return [list [expr {[dict get $result code] != 0}] [dict size [dict get $result figures]] \
                [expr {[llength $lines] == 1 && [regexp -- $pattern [lindex $lines 0]]}]]
}

# Relative closeness.
proc near {value expected rel} {
    return [expr {abs($value - $expected) <= $rel * abs($expected)}]
}

# Error message of a script, or "" if it succeeds.
proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ""
}

# Phase margin of T0/prod(1 + j f/p), by bisection on |T| = 1 (independent of the
# library): 180 - sum of the pole phases, in degrees.
proc pm_analytic {t0 poles} {
    set lo 0.0
    set hi 9.0
    for {set k 0} {$k < 200} {incr k} {
        set mid [expr {0.5 * ($lo + $hi)}]
        set f [expr {10.0 ** $mid}]
        set m $t0
        foreach p $poles {
            set m [expr {$m / hypot(1.0, $f / $p)}]
        }
        if {$m > 1} {set lo $mid} else {set hi $mid}
    }
    set f [expr {10.0 ** $lo}]
    set phase 0.0
    foreach p $poles {
        set phase [expr {$phase + atan($f / $p)}]
    }
    return [expr {180.0 - $phase * 180.0 / acos(-1.0)}]
}
