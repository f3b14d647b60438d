# Tests of the transient procs (meas/lib/signal.tcl): records, windows, crossings,
# resampling, the single-bin DFT, period means and settling.

source [file join [file dirname [file normalize [info script]]] common.tcl]

set pi [expr {acos(-1.0)}]

# A non-uniform record of y = 2t + 1 (exact under linear interpolation).
set T {0.0 0.1 0.35 0.4 0.9 1.0}
set Y [lmap x $T {expr {2 * $x + 1}}]

test signal-1.1 {check_record: time running backwards} -body {
    check_record {0 1 0.5 2} {0 0 0 0}
} -returnCodes error -match glob -result {*time runs backwards at 0.5 s}

test signal-1.2 {check_record: lengths differ} -body {
    check_record {0 1 2} {0 0}
} -returnCodes error -match glob -result {*2 values against 3 times}

test signal-1.3 {value_at and locate} -body {
    list [value_at $T $Y 0.2] [value_at $T $Y 1.0] [locate $T 0.35] [locate $T 0.36]
} -result {1.4 3.0 2 2}

test signal-2.1 {window_mean of a ramp is exact} -body {
    near [window_mean $T $Y 0.2 0.95] [expr {2 * (0.2 + 0.95) / 2 + 1}] 1e-12
} -result 1

test signal-2.2 {window_mean of a piecewise record over uneven steps} -body {
    # 0 until 0.999, a ramp to 1 at 1.0, then 1: the integral is 1.0005.
    window_mean {0 0.3 0.999 1.0 1.7 2.0} {0 0 0 1 1 1} 0 2
} -result 0.50025

test signal-2.3 {a window outside the record is an error} -body {
    window_mean $T $Y 0.5 1.2
} -returnCodes error -match glob -result {window \[0.5, 1.2\] s lies outside the record \[0, 1\] s}

test signal-2.4 {an empty window is an error} -body {
    window_mean $T $Y 0.5 0.5
} -returnCodes error -match glob -result {*is empty}

test signal-2.5 {window_range includes the window's end points} -body {
    window_range $T $Y 0.2 0.95
} -result {1.4 2.9}

test signal-3.1 {cross: rising, falling, after a time, never} -body {
    set t {0 1 2 3 4}
    set y {0 1 0 1 0}
    list [cross $t $y 0.5 rise] [cross $t $y 0.5 fall] [cross $t $y 0.5 rise 1.2] \
         [cross $t $y 2 either]
} -result {0.5 1.5 2.5 {}}

test signal-4.1 {resample: a ramp, the end point left out} -body {
    resample $T $Y 0.0 1.0 4
} -result {1.0 1.5 2.0 2.5}

test signal-4.2 {resample: a window outside the record} -body {
    resample $T $Y -0.1 0.5 10
} -returnCodes error -match glob -result {*lies outside the record*}

test signal-4.3 {resample: too few points} -body {
    resample $T $Y 0.0 1.0 1
} -returnCodes error -result {resampling needs at least 2 points, not 1}

test signal-4.4 {grid_points: a whole number of points per clock period} -body {
    list [grid_points 50e-6 5e-9 2e6] [grid_points 50e-6 7e-9 2e6] [grid_points 1e-6 0.3e-6]
} -result {10000 7200 4}

test signal-5.1 {dft1: peak amplitude and phase of a cosine} -body {
    set n 1000
    set dt 1e-6
    set y {}
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {$k * $dt}]
        lappend y [expr {0.3 + 2.0 * cos(2 * $pi * 3e3 * $x + 0.7) + 0.5 * cos(2 * $pi * 9e3 * $x)}]
    }
    set z [dft1 $y $dt 3e3]
    list [format %.9f [cabs $z]] [format %.9f [carg $z]] [format %.9f [cabs [dft1 $y $dt 9e3]]] \
         [format %.9f [lindex [dft1 $y $dt 0] 0]] [format %.9f [cabs [dft1 $y $dt 5e3]]]
} -result {2.000000000 0.700000000 0.500000000 0.300000000 0.000000000}

test signal-5.1b {dft_tone: peak amplitude and phase} -body {
    set y {}
    for {set k 0} {$k < 400} {incr k} {
        lappend y [expr {0.25 * cos(2 * $pi * 5 * $k / 400.0 - 1.2)}]
    }
    lmap v [dft_tone $y 0.0025 5] {format %.9f $v}
} -result {0.250000000 -1.200000000}

test signal-5.2 {dft1: a window that is not a whole number of periods} -body {
    dft1 [lrepeat 1000 0.0] 1e-6 2.5e2
} -returnCodes error -match glob -result {*holds 0.25 periods of 250 Hz: not an integer*}

test signal-5.3 {dft1: above half the sampling rate} -body {
    dft1 [lrepeat 1000 0.0] 1e-6 600e3
} -returnCodes error -match glob -result {*outside 0 to half the sampling rate*}

test signal-6.1 {period_means: aligned to the record's end} -body {
    set t {0.0 0.25 1.0 1.5 2.5}
    set y {0 0 0 0 0}
    lmap p [period_means $t $y 1.0] {lrange $p 0 1}
} -result {{0.5 1.5} {1.5 2.5}}

# An exponential approach to 1 from 0, tau 1, sampled unevenly to 12.
set ts {}
for {set x 0.0} {$x <= 12.0} {set x [expr {$x + 0.013 + 0.02 * (int($x * 1000) % 7) / 7.0}]} {
    lappend ts $x
}
lappend ts 12.0
set ys [lmap x $ts {expr {1.0 - exp(-$x)}}]

test signal-7.1 {settle_time: within 1 % of the settled value} -body {
    lassign [settle_time $ts $ys -period 0.5 -band 0.01 -relative 1] when settled
    # settled: the mean over [11.5, 12]; |1 - exp(-t) - settled| = 0.01*settled
    set exact [expr {-log(1.0 - $settled + 0.01 * $settled)}]
    list [expr {abs($when - $exact) < 1e-3}] [near $settled 1.0 1e-4]
} -result {1 1}

test signal-7.2 {settle_time: a ripple larger than the band never settles sample by sample} -body {
    set yr [lmap x $ts y $ys {expr {$y * (1 + 0.05 * sin(2 * $pi * 2 * $x + 1.0))}}]
    settle_time $ts $yr -period 0.5 -band 0.01 -relative 1
} -returnCodes error -match glob -result {*does not settle}

test signal-7.3 {settle_time: averaged over each period, the ripple goes} -body {
    set yr [lmap x $ts y $ys {expr {$y * (1 + 0.05 * sin(2 * $pi * 2 * $x))}}]
    # The mean of 1 - exp(-t) over [a, a + 0.5] is within 1 % once
    # exp(-a)*(1 - exp(-0.5))/0.5 <= 0.01: a >= 4.3575; the next period edge is 4.5.
    lindex [settle_time $ts $yr -period 0.5 -band 0.01 -relative 1 -average 1] 0
} -result 4.5

test signal-7.4 {settle_time: inside the band from the start} -body {
    lindex [settle_time $ts [lrepeat [llength $ts] 0.2] -period 0.5 -band 0.01] 0
} -result 0.0

test signal-7.5 {settle_time: a zero settled value and a relative band} -body {
    settle_time $ts [lrepeat [llength $ts] 0.0] -period 0.5 -band 0.01 -relative 1
} -returnCodes error -match glob -result {settling band is 0.0*}

test signal-8.1 {vsub and vavg} -body {
    list [vsub {3 4} {1 1}] [vavg {3 4} {1 2}]
} -result {{2 3} {2.0 3.0}}

test signal-8.2 {vsub: lengths differ} -body {
    vsub {1 2} {1}
} -returnCodes error -match glob -result {*cannot be subtracted}

cleanupTests
