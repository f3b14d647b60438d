# reports.tcl: the readers of the ORFS flow's reports that flow/seq_flow.tcl measures with
# (tested by tests/seq_flow.test). Each returns its counts, or raises an error that says
# what it could not read: a missing, cut or unexpected report is never a zero.

namespace eval ::seqflow {}

proc ::seqflow::slurp {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Detailed routing's DRC violations: the "violation type:" entries of the router's report
# (written by detailed_route -output_drc, empty when clean), which must agree with the last
# "Number of violations = N" of the routing log.
proc ::seqflow::route_drc {rpt log} {
    set n [regexp -all -line {^\s*violation type:} [slurp $rpt]]
    set counts [regexp -all -inline -line {Number of violations = ([0-9]+)\.?} [slurp $log]]
    if {![llength $counts]} { error "the routing log $log gives no violation count" }
    set last [lindex $counts end]
    if {$last != $n} { error "the routing log ends at $last violations, its report $rpt lists $n" }
    return $n
}

# Antenna violations after detailed routing: the last check_antennas count of nets in the
# routing log (ANT-0002), with its report file present.
proc ::seqflow::antennas {rpt log} {
    if {![file exists $rpt]} { error "no antenna report $rpt" }
    set counts [regexp -all -inline -line {ANT-0002\] Found ([0-9]+) net violations} [slurp $log]]
    if {![llength $counts]} { error "the routing log $log gives no antenna count" }
    set n [lindex $counts end]
    if {$n > 0 && [string trim [slurp $rpt]] eq ""} {
        error "the routing log counts $n antenna violations and the report $rpt is empty"
    }
    return $n
}

# KLayout DRC: a whole report database whose items each name a listed category (rule).
# Returns a dict: markers (items of the rules that a block is held to), density (items of
# the rules on the density of a layer over the die or over 800 x 800 um windows of the
# chip, which only the chip can meet once filled), and rules (rule -> count, all items).
proc ::seqflow::klayout {lyrdb} {
    set text [slurp $lyrdb]
    if {![regexp {^\s*<\?xml[^>]*>\s*<report-database>} $text] || ![regexp {</report-database>\s*$} $text]} {
        error "the KLayout report $lyrdb is not a whole report database"
    }
    if {![regexp {<categories>(.*?)</categories>\s*<cells>} $text -> cats]} {
        error "the KLayout report $lyrdb lists no rules"
    }
    set kind [dict create]
    foreach {-> name desc} [regexp -all -inline {<category>\s*<name>([^<]+)</name>\s*<description>([^<]*)</description>} $cats] {
        dict set kind $name [expr {[regexp -nocase {density|coverage ratio} $desc] ? "density" : "rule"}]
    }
    if {![dict size $kind]} { error "the KLayout report $lyrdb lists no rules" }
    set markers 0
    set density 0
    set rules [dict create]
    if {[regexp {<items>(.*)</items>} $text -> items]} {
        foreach {-> cat} [regexp -all -inline {<item>.*?<category>([^<]+)</category>} $items] {
            set cat [string trim $cat ']
            if {![dict exists $kind $cat]} { error "an item of $lyrdb names the unlisted rule $cat" }
            dict incr rules $cat
            if {[dict get $kind $cat] eq "density"} { incr density } else { incr markers }
        }
        if {[regexp -all {<item>} $items] != $markers + $density} {
            error "an item of $lyrdb names no rule"
        }
    } elseif {![regexp {<items/>} $text]} {
        error "the KLayout report $lyrdb has no items section"
    }
    return [dict create markers $markers density $density rules $rules]
}

# One corner's timing log of flow/seq_flow.tcl: check_setup must have found nothing; the
# electrical violators' report (slew, capacitance, fanout: empty when clean) is counted, and
# the worst setup and hold slacks and the number of endpoints are read. Returns a dict.
proc ::seqflow::sta {log} {
    set text [slurp $log]
    if {![regexp {seq_flow: check_setup\n(.*?)seq_flow: check_setup end\n} $text -> issues]} {
        error "the timing log $log holds no check_setup report"
    }
    if {[string trim $issues] ne ""} {
        error "check_setup: [lindex [split [string trim $issues] \n] 0] ($log)"
    }
    if {![regexp {seq_flow: electrical\n(.*?)seq_flow: electrical end\n} $text -> checks]} {
        error "the timing log $log holds no electrical report"
    }
    set electrical [regexp -all -line {\(VIOLATED\)\s*$} $checks]
    if {!$electrical && [string trim $checks] ne ""} {
        error "the electrical report of $log lists no violation and is not empty"
    }
    set out [dict create electrical $electrical]
    foreach key {setup hold} {
        if {![regexp -line "^seq_flow: $key (-?\[0-9\]+\\.\[0-9\]+)\$" $text -> value]} {
            error "no $key slack in $log"
        }
        dict set out $key $value
    }
    if {![regexp -line {^seq_flow: endpoints ([0-9]+)$} $text -> n]} {
        error "no endpoint count in $log"
    }
    dict set out endpoints $n
    return $out
}
