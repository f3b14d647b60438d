# Tests of the datasheet curves' scripts, meas/acgain.tcl and meas/table.tcl (run by
# benches/plots/plots.tcl), on the cases of tests/cases/make_cases.tcl: figures, the tables
# they write, and their failures (one error line, exit 1, no figure).

source [file join [file dirname [file normalize [info script]]] common.tcl]

set ac_args {inp=v(inp) inn=v(inn) outp=v(outp) outn=v(outn)}

# |H| in dB of the ac case (Butterworth 100 kHz, H0 0.98) at f.
proc butter_db {f} {
    set x [expr {$f / 100e3}]
    return [expr {20.0 * log10(0.98 / sqrt(1.0 + $x ** 4))}]
}

proc lines_of {path} {
    set chan [open $path r]
    set text [read -nonewline $chan]
    close $chan
    return [split $text \n]
}

test plots-1.1 {acgain: H0 and the -3 dB corner of the Butterworth case} -body {
    set r [run acgain.tcl raw=[case ac.raw] {*}$ac_args]
    list [near [fig $r h0_db] [expr {20.0 * log10(0.98)}] 1e-4] [near [fig $r fc_hz] 100e3 1e-6]
} -result {1 1}

test plots-1.2 {acgain: a drop between sweep points is interpolated linearly in dB against log f} -body {
    # -6 dB: x^4 = 10^0.6 - 1, x = 1.314, between the points 125.9 and 158.5 kHz
    set fa [expr {10.0 ** 5.1}]
    set fb [expr {10.0 ** 5.2}]
    set level [expr {[butter_db 10.0] - 6.0}]
    set u [expr {([butter_db $fa] - $level) / ([butter_db $fa] - [butter_db $fb])}]
    set expected [expr {$fa * ($fb / $fa) ** $u}]
    set r [run acgain.tcl raw=[case ac.raw] {*}$ac_args drop_db=6]
    list [near [fig $r fc_hz] $expected 1e-6] [expr {[fig $r fc_hz] > $fa && [fig $r fc_hz] < $fb}]
} -result {1 1}

test plots-1.3 {acgain: the table holds every point, gain in dB and the phase unwrapped} -body {
    set table [file join [temporaryDirectory] plots_ac.txt]
    set r [run acgain.tcl raw=[case ac.raw] {*}$ac_args table=$table]
    set lines [lines_of $table]
    set rows [lrange $lines 1 end]
    set at100k [lsearch -inline -index 0 -real $rows 100000]
    set last [lindex $rows end]
    file delete $table
    list [dict get $r code] [string match {# frequency_hz gain_db phase_deg*} [lindex $lines 0]] \
         [llength $rows] [near [lindex $at100k 1] [butter_db 100e3] 1e-5] \
         [expr {abs([lindex $at100k 2] + 90.0) < 1e-3}] [expr {[lindex $last 2] < -179 && [lindex $last 2] > -180}]
} -result {0 1 61 1 1 1}

test plots-1.4 {acgain fails on a sweep that never falls far enough, a truncated file, a missing vector} -body {
    list [failed [run acgain.tcl raw=[case ac.raw] {*}$ac_args drop_db=100] {never falls}] \
         [failed [run acgain.tcl raw=[case trunc_ac.raw] {*}$ac_args] {truncated}] \
         [failed [run acgain.tcl raw=[case ac.raw] inp=v(inp) inn=v(inn) outp=v(out) outn=v(outn)] {v\(out\)}] \
         [failed [run acgain.tcl raw=[case ac.raw] {*}$ac_args drop_db=0] {positive}]
} -result {{1 0 1} {1 0 1} {1 0 1} {1 0 1}}

test plots-2.1 {table: every N-th point of the named vectors, the first and last always} -body {
    set out [file join [temporaryDirectory] plots_table.txt]
    set r [run table.tcl raw=[case wakeup.raw] vectors=v(en),v(ready) out=$out every=10]
    set rows [lrange [lines_of $out] 1 end]
    set plot [find_plot [raw_read [case wakeup.raw]] -vectors {v(en) v(ready)}]
    set t [scale $plot]
    set ready [vector $plot v(ready)]
    set n [llength $t]
    set k 250
    set row [lindex $rows [expr {$k / 10}]]
    file delete $out
    list [fig $r points] [expr {($n - 1) / 10 + 1 + (($n - 1) % 10 != 0)}] [llength $rows] \
         [near [lindex $rows end 0] [lindex $t end] 1e-8] [llength [lindex $rows 0]] \
         [near [lindex $row 0] [lindex $t $k] 1e-8] \
         [expr {abs([lindex $row 2] - [lindex $ready $k]) <= 1e-6 * max(1.0, abs([lindex $ready $k]))}]
} -result [list 162 162 162 1 3 1 1]

test plots-2.2 {table fails on a missing vector, a bad every= and no vector named} -body {
    set out [file join [temporaryDirectory] plots_table.txt]
    set res [list [failed [run table.tcl raw=[case wakeup.raw] vectors=v(en),v(nothing) out=$out] {nothing}] \
                 [failed [run table.tcl raw=[case wakeup.raw] vectors=v(en) out=$out every=0] {every}] \
                 [failed [run table.tcl raw=[case wakeup.raw] vectors= out=$out] {vectors}] \
                 [failed [run table.tcl raw=[case trunc_wakeup.raw] vectors=v(en) out=$out] {truncated}]]
    file delete $out
    set res
} -result {{1 0 1} {1 0 1} {1 0 1} {1 0 1}}

test plots-2.3 {table with period=: one line a clock period, its end time and each vector's mean} -body {
    set out [file join [temporaryDirectory] plots_table.txt]
    set r [run table.tcl raw=[case wakeup.raw] vectors=i(vtail1),v(en) out=$out period=500e-9]
    set rows [lrange [lines_of $out] 1 end]
    set plot [find_plot [raw_read [case wakeup.raw]] -vectors {i(vtail1) v(en)}]
    set t [scale $plot]
    set tail [vector $plot i(vtail1)]
    set n [expr {int(floor(([lindex $t end] - [lindex $t 0]) / 500e-9 + 1e-9))}]
    set k 30
    set row [lindex $rows end-$k]
    set b [expr {[lindex $t end] - $k * 500e-9}]
    set mean [window_mean $t $tail [expr {$b - 500e-9}] $b]
    file delete $out
    list [fig $r points] $n [near [lindex $row 0] $b 1e-9] [near [lindex $row 1] $mean 1e-6] \
         [near [lindex $rows end 0] [lindex $t end] 1e-9]
} -result [list 80 80 1 1 1]

test plots-2.4 {table with period= fails on an .ac plot, a bad period and a record shorter than it} -body {
    set out [file join [temporaryDirectory] plots_table.txt]
    set res [list [failed [run table.tcl raw=[case ac.raw] vectors=v(outp) out=$out period=1e-6] {transient}] \
                 [failed [run table.tcl raw=[case wakeup.raw] vectors=v(en) out=$out period=-1] {positive}] \
                 [failed [run table.tcl raw=[case wakeup.raw] vectors=v(en) out=$out period=1] {shorter}]]
    file delete $out
    set res
} -result {{1 0 1} {1 0 1} {1 0 1}}

cleanupTests
