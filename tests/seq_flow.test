# Tests of the readers of the ORFS flow's reports (flow/reports.tcl), with which
# flow/seq_flow.tcl measures the seq_flow bench's violations and slacks, on the cases of
# tests/cases/ (make_flow_cases.tcl): their counts, and an error, never a zero, on a
# report that is missing, cut, or disagrees with its log.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root flow reports.tcl]

test seq_flow-1.1 {routing: no violation} -body {
    ::seqflow::route_drc [case flow_route_clean.rpt] [case flow_route_clean.log]
} -result 0

test seq_flow-1.2 {routing: three violations, the log's last count agrees} -body {
    ::seqflow::route_drc [case flow_route_three.rpt] [case flow_route_three.log]
} -result 3

test seq_flow-1.3 {routing: a log that ends elsewhere than the report fails} -body {
    error_of {::seqflow::route_drc [case flow_route_three.rpt] [case flow_route_lies.log]}
} -match glob -result {the routing log ends at 2 violations, its report * lists 3}

test seq_flow-1.4 {routing: a log without a count, or a missing report, fails} -body {
    list [error_of {::seqflow::route_drc [case flow_route_clean.rpt] [case flow_route_nocount.log]}] \
         [error_of {::seqflow::route_drc [case no_such.rpt] [case flow_route_clean.log]}]
} -match glob -result {{the routing log * gives no violation count} {cannot read *no_such.rpt}}

test seq_flow-2.1 {antennas: the last count, 0 and 2} -body {
    list [::seqflow::antennas [case flow_antenna_clean.rpt] [case flow_antenna_clean.log]] \
         [::seqflow::antennas [case flow_antenna_two.rpt] [case flow_antenna_two.log]]
} -result {0 2}

test seq_flow-2.2 {antennas: a count with an empty report, no count, no report: each fails} -body {
    list [error_of {::seqflow::antennas [case flow_antenna_clean.rpt] [case flow_antenna_two.log]}] \
         [error_of {::seqflow::antennas [case flow_antenna_clean.rpt] [case flow_route_clean.log]}] \
         [error_of {::seqflow::antennas [case no_such.rpt] [case flow_antenna_clean.log]}]
} -match glob -result {{the routing log counts 2 antenna violations and the report * is empty} {the routing log * gives no antenna count} {no antenna report *no_such.rpt}}

test seq_flow-3.1 {KLayout: a clean database} -body {
    set r [::seqflow::klayout [case flow_drc_clean.lyrdb]]
    list [dict get $r markers] [dict get $r density] [dict size [dict get $r rules]]
} -result {0 0 0}

test seq_flow-3.2 {KLayout: two markers, three density items apart} -body {
    set r [::seqflow::klayout [case flow_drc_mixed.lyrdb]]
    list [dict get $r markers] [dict get $r density] [lsort [dict keys [dict get $r rules]]]
} -result {2 3 {AFil.g2/g3 Gat.a M1.b M1.j/k TM1.c/d}}

test seq_flow-3.3 {KLayout: a cut database, an unlisted rule, a missing file: each fails} -body {
    list [error_of {::seqflow::klayout [case flow_drc_cut.lyrdb]}] \
         [error_of {::seqflow::klayout [case flow_drc_unlisted.lyrdb]}] \
         [error_of {::seqflow::klayout [case no_such.lyrdb]}]
} -match glob -result {{the KLayout report * is not a whole report database} {an item of * names the unlisted rule V1.a} {cannot read *no_such.lyrdb}}

test seq_flow-4.1 {timing: the slacks and endpoints of a clean log} -body {
    ::seqflow::sta [case flow_sta_good.log]
} -result {electrical 0 setup 9.0533 hold 0.1394 endpoints 33}

test seq_flow-4.2 {timing: check_setup's findings, a missing hold slack: each fails} -body {
    list [error_of {::seqflow::sta [case flow_sta_unclocked.log]}] \
         [error_of {::seqflow::sta [case flow_sta_nohold.log]}]
} -match glob -result {{check_setup: Warning: There are 2 input ports missing set_input_delay. *} {no hold slack in *}}

test seq_flow-4.3 {timing: electrical violators are counted} -body {
    dict get [::seqflow::sta [case flow_sta_fanout.log]] electrical
} -result 2

test seq_flow-4.4 {timing: an electrical report not closed fails} -body {
    error_of {::seqflow::sta [case flow_sta_noelec.log]}
} -match glob -result {the timing log * holds no electrical report}

cleanupTests
