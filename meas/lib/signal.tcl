# Transient records: interpolation, window means, crossings, uniform resampling,
# single-bin DFT, per-period means and settling time.
#
# A record is two lists of equal length: t (seconds, non-decreasing, as ngspice writes
# it with its own variable steps) and y. Between samples the waveform is taken as the
# straight line that ngspice's interpolation draws.

namespace eval ::tunella::meas {}

proc ::tunella::meas::check_record {t y {what record}} {
    set n [llength $t]
    if {$n < 2} {
        error "$what has $n samples"
    }
    if {[llength $y] != $n} {
        error "$what: [llength $y] values against $n times"
    }
    set last [lindex $t 0]
    foreach x [lrange $t 1 end] {
        if {$x < $last} {
            error "$what: time runs backwards at $x s"
        }
        set last $x
    }
    if {$last <= [lindex $t 0]} {
        error "$what spans no time"
    }
}

# Index i of the last sample with t(i) <= x (0 if x precedes the record).
proc ::tunella::meas::locate {t x} {
    set lo 0
    set hi [expr {[llength $t] - 1}]
    if {$x >= [lindex $t $hi]} {
        return $hi
    }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $x} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    return $lo
}

# Fails unless [t0, t1] lies inside the record (to a part in 1e9 of its span).
proc ::tunella::meas::check_window {t t0 t1 {what window}} {
    set first [lindex $t 0]
    set last [lindex $t end]
    set slack [expr {1e-9 * ($last - $first)}]
    if {!($t1 > $t0)} {
        error "$what \[$t0, $t1\] s is empty"
    }
    if {$t0 < $first - $slack || $t1 > $last + $slack} {
        error "$what \[[Sec $t0], [Sec $t1]\] s lies outside the record\
                \[[Sec $first], [Sec $last]\] s"
    }
}

proc ::tunella::meas::Sec {x} {
    return [format %.6g $x]
}

# Linear interpolation of the record at time x (inside the record).
proc ::tunella::meas::value_at {t y x} {
    set i [locate $t $x]
    if {$i >= [llength $t] - 1} {
        return [lindex $y end]
    }
    return [Lerp $t $y $i $x]
}

proc ::tunella::meas::Lerp {t y i x} {
    set ta [lindex $t $i]
    set tb [lindex $t [expr {$i + 1}]]
    set ya [lindex $y $i]
    if {$tb <= $ta} {
        return [lindex $y [expr {$i + 1}]]
    }
    set yb [lindex $y [expr {$i + 1}]]
    if {$x <= $ta} {
        return $ya
    }
    return [expr {$ya + ($yb - $ya) * ($x - $ta) / ($tb - $ta)}]
}

# Mean of the piecewise-linear record over [t0, t1]: its exact integral over the span.
proc ::tunella::meas::window_mean {t y t0 t1} {
    check_window $t $t0 $t1
    set n [llength $t]
    set i [locate $t $t0]
    set ta $t0
    set ya [value_at $t $y $t0]
    set sum 0.0
    for {set j [expr {$i + 1}]} {$j < $n && [lindex $t $j] < $t1} {incr j} {
        set tb [lindex $t $j]
        if {$tb <= $ta} continue
        set yb [lindex $y $j]
        set sum [expr {$sum + 0.5 * ($ya + $yb) * ($tb - $ta)}]
        set ta $tb
        set ya $yb
    }
    set yb [value_at $t $y $t1]
    set sum [expr {$sum + 0.5 * ($ya + $yb) * ($t1 - $ta)}]
    return [expr {$sum / ($t1 - $t0)}]
}

# Extremes of the record over [t0, t1], samples and end points: {min max}.
proc ::tunella::meas::window_range {t y t0 t1} {
    check_window $t $t0 $t1
    set lo [value_at $t $y $t0]
    set hi $lo
    set v1 [value_at $t $y $t1]
    if {$v1 < $lo} {set lo $v1}
    if {$v1 > $hi} {set hi $v1}
    set n [llength $t]
    for {set j [expr {[locate $t $t0] + 1}]} {$j < $n && [lindex $t $j] < $t1} {incr j} {
        set v [lindex $y $j]
        if {$v < $lo} {set lo $v}
        if {$v > $hi} {set hi $v}
    }
    return [list $lo $hi]
}

# First time at or after `after` where y crosses level: dir rise, fall or either.
# Returns "" if it never does.
proc ::tunella::meas::cross {t y level dir {after ""}} {
    set n [llength $t]
    set i 0
    if {$after ne ""} {
        set i [locate $t $after]
    }
    for {} {$i < $n - 1} {incr i} {
        set ya [lindex $y $i]
        set yb [lindex $y [expr {$i + 1}]]
        set up [expr {$ya < $level && $yb >= $level}]
        set down [expr {$ya > $level && $yb <= $level}]
        if {($dir eq "rise" && $up) || ($dir eq "fall" && $down)
                || ($dir eq "either" && ($up || $down))} {
            set ta [lindex $t $i]
            set tb [lindex $t [expr {$i + 1}]]
            set tx [expr {$ta + ($tb - $ta) * ($level - $ya) / ($yb - $ya)}]
            if {$after ne "" && $tx < $after} continue
            return $tx
        }
    }
    return ""
}

# Every crossing of level (dir rise, fall or either) at or after `after`, as a list of times.
proc ::tunella::meas::crossings {t y level dir {after ""}} {
    set out {}
    set from $after
    while {[set x [cross $t $y $level $dir $from]] ne ""} {
        lappend out $x
        # on past this crossing's sample interval
        set from [lindex $t [expr {min([locate $t $x] + 1, [llength $t] - 1)}]]
        if {$from <= $x} break
    }
    return $out
}

# The difference of two records sampled at the same times.
proc ::tunella::meas::vsub {a b} {
    if {[llength $a] != [llength $b]} {
        error "vectors of [llength $a] and [llength $b] points cannot be subtracted"
    }
    return [lmap x $a z $b {expr {$x - $z}}]
}

proc ::tunella::meas::vavg {a b} {
    if {[llength $a] != [llength $b]} {
        error "vectors of [llength $a] and [llength $b] points cannot be averaged"
    }
    return [lmap x $a z $b {expr {0.5 * ($x + $z)}}]
}

# Uniform resampling of [t0, t1] to n points by linear interpolation: samples at
# t0 + k*(t1 - t0)/n, k = 0 .. n-1 (t1 itself is the next window's first sample, so an
# integer number of periods in [t0, t1] is coherent). The window must lie in the record.
proc ::tunella::meas::resample {t y t0 t1 n} {
    if {![string is entier -strict $n] || $n < 2} {
        error "resampling needs at least 2 points, not $n"
    }
    check_window $t $t0 $t1
    set dt [expr {double($t1 - $t0) / $n}]
    set last [expr {[llength $t] - 2}]
    set i [locate $t $t0]
    if {$i > $last} {set i $last}
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {$t0 + $k * $dt}]
        while {$i < $last && [lindex $t [expr {$i + 1}]] <= $x} {
            incr i
        }
        lappend out [Lerp $t $y $i $x]
    }
    return $out
}

# Number of resampling points for a window: a sample at most every dtmax seconds and,
# where the window holds a whole number of clock periods, a multiple of that number, so
# that clock harmonics alias onto clock harmonics and never onto a tone.
proc ::tunella::meas::grid_points {window dtmax {clock ""}} {
    set n [expr {int(ceil($window / $dtmax - 1e-9))}]
    if {$clock ne "" && $clock > 0} {
        set periods [expr {$window * $clock}]
        set whole [expr {round($periods)}]
        if {$whole >= 1 && abs($periods - $whole) < 1e-6 * $periods} {
            set n [expr {$whole * int(ceil(double($n) / $whole))}]
        }
    }
    return $n
}

# Single-bin DFT of uniform samples y (step dt) at frequency f: the complex peak
# amplitude {re im} of the cosine, so that A*cos(2*pi*f*t + phi) gives A*exp(j*phi)
# (t = 0 at the first sample). The window must hold an integer number of periods; at
# f = 0 the result is the mean.
proc ::tunella::meas::dft1 {y dt f} {
    set n [llength $y]
    if {$n < 2} {
        error "DFT of $n samples"
    }
    set periods [expr {$f * $n * $dt}]
    if {abs($periods - round($periods)) > 1e-6 * max(1.0, $periods)} {
        error "a window of [Sec [expr {$n * $dt}]] s holds [format %.6g $periods] periods\
                of [Sec $f] Hz: not an integer, so the DFT is not coherent"
    }
    if {$f < 0 || 2.0 * $f * $dt >= 1.0} {
        error "[Sec $f] Hz is outside 0 to half the sampling rate ([Sec [expr {0.5 / $dt}]] Hz)"
    }
    set w [expr {2.0 * acos(-1.0) * $f * $dt}]
    set re 0.0
    set im 0.0
    set k 0
    foreach v $y {
        set re [expr {$re + $v * cos($w * $k)}]
        set im [expr {$im - $v * sin($w * $k)}]
        incr k
    }
    set scale [expr {$f == 0 ? 1.0 / $n : 2.0 / $n}]
    return [list [expr {$re * $scale}] [expr {$im * $scale}]]
}

# The same as {peak_amplitude phase_radians}.
proc ::tunella::meas::dft_tone {y dt f} {
    lassign [dft1 $y $dt $f] re im
    return [list [expr {hypot($re, $im)}] [expr {atan2($im, $re)}]]
}

# Means of the record over whole clock periods, aligned to end at the record's end
# (so the last is the settled value's period): list of {start end mean}, oldest first.
proc ::tunella::meas::period_means {t y period} {
    if {!($period > 0)} {
        error "clock period must be positive, not $period"
    }
    set first [lindex $t 0]
    set last [lindex $t end]
    set count [expr {int(floor(($last - $first) / $period + 1e-9))}]
    if {$count < 1} {
        error "the record ([Sec [expr {$last - $first}]] s) is shorter than one clock\
                period ([Sec $period] s)"
    }
    set out {}
    for {set k $count} {$k >= 1} {incr k -1} {
        set a [expr {$last - $k * $period}]
        if {$a < $first} {set a $first}
        set b [expr {$last - ($k - 1) * $period}]
        lappend out [list $a $b [window_mean $t $y $a $b]]
    }
    return $out
}

# settle_time t y -period P -band B ?-relative 0|1? ?-average 0|1?
# The settled value is the mean over the record's last clock period. Returns
# {time settled}: the time after which the signal stays within the band of it (B in
# the signal's unit, or a fraction of |settled| with -relative 1). With -average 1 the
# signal is first averaged over each clock period (aligned to the record's end) and the
# time is the end of the last period outside the band. Without, it is the time the
# record last enters the band. A signal inside the band from the start gives the
# record's first time; one that leaves it at the last sample is an error.
proc ::tunella::meas::settle_time {t y args} {
    set opts [dict merge {-period "" -band "" -relative 0 -average 0} $args]
    set period [dict get $opts -period]
    set band [dict get $opts -band]
    check_record $t $y
    if {$period eq "" || $band eq ""} {
        error "settle_time needs -period and -band"
    }
    set last [lindex $t end]
    set settled [window_mean $t $y [expr {$last - $period}] $last]
    if {[dict get $opts -relative]} {
        set band [expr {$band * abs($settled)}]
    }
    if {!($band > 0)} {
        error "settling band is $band: the settled value is zero or the band is not positive"
    }
    if {[dict get $opts -average]} {
        set when [lindex $t 0]
        foreach p [period_means $t $y $period] {
            lassign $p a b mean
            if {abs($mean - $settled) > $band} {
                set when $b
            }
        }
        return [list $when $settled]
    }
    set n [llength $t]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $y $i] - $settled) > $band} break
    }
    if {$i < 0} {
        return [list [lindex $t 0] $settled]
    }
    if {$i == $n - 1} {
        error "the signal is outside its band at the end of the record: it does not settle"
    }
    # Enter the band between samples i (outside) and i+1 (inside).
    set ea [expr {abs([lindex $y $i] - $settled)}]
    set eb [expr {abs([lindex $y [expr {$i + 1}]] - $settled)}]
    set ta [lindex $t $i]
    set tb [lindex $t [expr {$i + 1}]]
    set u [expr {$ea > $eb ? ($ea - $band) / ($ea - $eb) : 1.0}]
    return [list [expr {$ta + $u * ($tb - $ta)}] $settled]
}
