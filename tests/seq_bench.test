# Tests of the sequencer bench's checks (meas/seq_bench.tcl), run through tclsh as
# benches/seq_bench.tcl runs them, on the records of tests/cases/make_seq_bench_cases.tcl:
# a short count (n1 = 6, n2 = 8) with each event of the bench, right and with one slip, and
# with seq_wake's gated clock (gated=clk_seq) stopped right, by a runt pulse, or not at all.

source [file join [file dirname [file normalize [info script]]] common.tcl]

set sb_args {clk=clk en=en bias_ok=v(bias_ok) rst=rst_int ready=ready outp=outp outn=outn
             n1=6 n2=8 final=1u}
proc sb {name args} {
    return [run seq_bench.tcl raw=[case $name] {*}$::sb_args {*}$args]
}
# The same with other counts.
proc sb_counts {name n1 n2} {
    return [run seq_bench.tcl raw=[case $name] {*}[lrange $::sb_args 0 6] n1=$n1 n2=$n2 final=1u]
}
# The checks that failed, by name, in order.
proc fails {result} {
    return [regexp -all -inline -line {^check ([^:]+): FAIL} [dict get $result out]]
}
proc fail_names {result} {
    return [lmap {- name} [fails $result] {set name}]
}

test seq_bench-1.1 {the whole sequence, right: every check passes} -body {
    set r [sb seq_bench_ok.raw]
    list [fig $r checks] [fig $r failures] \
         [regexp -all -line {^check [^:]+: pass, } [dict get $r out]] \
         [regexp {check release 1 rst: pass, RST_INT falls on the 6th CLK edge after the release at 3.0125 us} \
              [dict get $r out]] \
         [regexp {check release 5 ready: pass, READY rises on the 8th CLK edge after the release at 42.0125 us} \
              [dict get $r out]] \
         [regexp {check clock_stop: pass, the clock stops at 35.5125 us [^\n]*READY low 1.12 us later} \
              [dict get $r out]]
} -result {22 0 22 1 1 1}

test seq_bench-1.8 {the gated clock, right: it stops after each READY, and every check passes} -body {
    set r [sb seq_bench_ok.raw gated=clk_seq]
    list [fig $r checks] [fig $r failures] \
         [regexp {check release 1 clock: pass, the gated clock rises on CLK's 10 edges up to READY's and stops until the episode ends; its 10 pulses last no less than CLK's high time 230.0 ns} \
              [dict get $r out]] \
         [regexp {check en_ready: pass, EN falls at 10.2025 us with READY high \(after the 8th edge\), then release 2 counts again} \
              [dict get $r out]]
} -result {27 0 1 1}

test seq_bench-1.9 {the gated clock stopped on a rising edge: a rise after READY in each count} -body {
    set r [sb seq_bench_runt.raw gated=clk_seq]
    list [fig $r failures] [lrange [fail_names $r] 0 3] \
         [regexp {release 1 clock: FAIL, the gated clock rises 1 times after READY's edge} [dict get $r out]]
} -result {8 {{release 1 clock} {release 3 clock} {release 4 clock} {release 5 clock}} 1}

test seq_bench-1.10 {the gated clock stopped while high: a runt pulse on READY's edge} -body {
    set r [sb seq_bench_cut.raw gated=clk_seq]
    list [fig $r failures] \
         [regexp {release 1 clock: FAIL, runt pulses of the gated clock, against CLK's high time 230.0 ns: 21.[0-9] ns at 7.0125 us} \
              [dict get $r out]]
} -result {8 1}

test seq_bench-1.11 {the gated clock never stopped} -body {
    set r [sb seq_bench_nostop.raw gated=clk_seq]
    list [fig $r failures] \
         [regexp {release 1 clock: FAIL, the gated clock rises 6 times after READY's edge, before the episode ends at 10.2025 us} \
              [dict get $r out]]
} -result {8 1}

test seq_bench-1.2 {READY one count early: every count's ready check and the three events fail} -body {
    set r [sb seq_bench_short.raw]
    list [dict get $r code] [fig $r failures] [fail_names $r] \
         [regexp {release 1 ready: FAIL, READY rises at 6.5340 us, on the 7th CLK edge} [dict get $r out]]
} -result {0 9 {{release 1 ready} {release 2 ready} {release 3 ready} {release 4 ready} {release 5 ready} en_ready en_drop bias_loss clock_stop} 1}

test seq_bench-1.3 {RST_INT not reset at once when EN falls mid-count} -body {
    set r [sb seq_bench_noreset.raw]
    list [fig $r failures] [fail_names $r]
} -result {3 {{release 2 reset} en_ready en_drop}}

test seq_bench-1.4 {the output not settled at READY} -body {
    set r [sb seq_bench_slow.raw]
    list [fig $r failures] [lrange [fail_names $r] 0 3] \
         [regexp {release 1 settle: FAIL, the output is 4.36 mV at READY, 20.02 mV from its final} [dict get $r out]]
} -result {8 {{release 1 settle} {release 3 settle} {release 4 settle} {release 5 settle}} 1}

test seq_bench-1.5 {READY low after the clock stops, but later than a tighter budget} -body {
    set r [sb seq_bench_ok.raw stop_budget=0.5u]
    list [fig $r failures] [fail_names $r] \
         [regexp {clock_stop: FAIL, [^\n]*READY is not low within 0.5000 us} [dict get $r out]]
} -result {1 clock_stop 1}

test seq_bench-1.6 {a record without the events fails their four checks} -body {
    set r [sb seq_bench_noevents.raw]
    list [fig $r checks] [fig $r failures] [fail_names $r]
} -result {7 4 {en_ready en_drop bias_loss clock_stop}}

test seq_bench-1.7 {the counts of the bench (16 and 56) against a record of 6 and 8} -body {
    set r [sb_counts seq_bench_ok.raw 16 56]
    # with n1 = 16 the record's episodes are too short to release RST_INT: every count fails
    list [dict get $r code] [expr {[fig $r failures] > 0}] \
         [regexp {check release 1 rst: FAIL, RST_INT falls before its 16th CLK edge} [dict get $r out]]
} -result {0 1 1}

test seq_bench-2.1 {fails on a truncated raw file} -body {
    failed [sb seq_bench_trunc.raw] {truncated}
} -result {1 0 1}

test seq_bench-2.2 {fails when a vector is missing} -body {
    failed [run seq_bench.tcl raw=[case seq_bench_ok.raw] {*}[string map {rst=rst_int rst=v(rst)} $sb_args]] \
        {rst}
} -result {1 0 1}

test seq_bench-2.3 {fails on a record with too few clock edges} -body {
    failed [sb_counts seq_bench_noevents.raw 30 40] {fewer than n2}
} -result {1 0 1}

test seq_bench-2.4 {fails on counts out of order} -body {
    failed [sb_counts seq_bench_ok.raw 8 6] {must exceed}
} -result {1 0 1}

test seq_bench-2.5 {fails on a file that is no raw file} -body {
    lindex [failed [sb not_raw.raw] {.}] 0
} -result 1

test seq_bench-2.6 {fails without its arguments} -body {
    failed [run seq_bench.tcl] {missing key}
} -result {1 0 1}

test seq_bench-2.7 {fails on an unknown key} -body {
    failed [sb seq_bench_ok.raw bogus=1] {unknown key 'bogus'}
} -result {1 0 1}

test seq_bench-2.8 {fails on a NaN in the record} -body {
    failed [sb nan_binary.raw] {NaN}
} -result {1 0 1}

cleanupTests
