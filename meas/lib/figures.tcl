# The figures: tone gains, second-order low-pass fit and its -3 dB point, HD3, band
# noise and dynamic range, clock spur, phase margin, temperature coefficient.
# Complex numbers are {re im} pairs.

namespace eval ::tunella::meas {
    variable pi [expr {acos(-1.0)}]
}

# ---- complex arithmetic ----------------------------------------------------------------

proc ::tunella::meas::cabs {z} {
    lassign $z a b
    return [expr {hypot($a, $b)}]
}

# Argument in radians, (-pi, pi].
proc ::tunella::meas::carg {z} {
    lassign $z a b
    return [expr {atan2($b, $a)}]
}

proc ::tunella::meas::cmul {z w} {
    lassign $z a b
    lassign $w c d
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}

proc ::tunella::meas::cdiv {z w} {
    lassign $z a b
    lassign $w c d
    set m [expr {$c * $c + $d * $d}]
    if {$m == 0} {
        error "complex division by zero"
    }
    return [list [expr {($a * $c + $b * $d) / $m}] [expr {($b * $c - $a * $d) / $m}]]
}

proc ::tunella::meas::csub {z w} {
    lassign $z a b
    lassign $w c d
    return [list [expr {$a - $c}] [expr {$b - $d}]]
}

proc ::tunella::meas::db {ratio} {
    if {!($ratio > 0)} {
        error "cannot take the decibels of $ratio"
    }
    return [expr {20.0 * log10($ratio)}]
}

# ---- tone gains --------------------------------------------------------------------------

# Complex out/in ratio at each tone, from uniform samples (step dt) of input and output
# over a coherent window. An input tone under 1e-6 of the largest is an error.
proc ::tunella::meas::tone_gains {vin vout dt tones} {
    set xin [lmap f $tones {dft1 $vin $dt $f}]
    set xout [lmap f $tones {dft1 $vout $dt $f}]
    set biggest [tcl::mathfunc::max {*}[lmap z $xin {cabs $z}]]
    set gains {}
    foreach f $tones zi $xin zo $xout {
        if {!([cabs $zi] > 1e-6 * $biggest) || $biggest == 0} {
            error "the input holds no tone at [Sec $f] Hz"
        }
        lappend gains [cdiv $zo $zi]
    }
    return $gains
}

# ---- second-order low-pass fit -------------------------------------------------------

# Solves the square system A x = b by Gaussian elimination with partial pivoting.
proc ::tunella::meas::Solve {A b} {
    set n [llength $b]
    set scale 0.0
    foreach row $A {
        foreach v $row {
            set scale [expr {max($scale, abs($v))}]
        }
    }
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $A $r $c]) > abs([lindex $A $p $c])} {
                set p $r
            }
        }
        if {!(abs([lindex $A $p $c]) > 1e-13 * $scale)} {
            error "the fit is singular: the tones do not determine it"
        }
        if {$p != $c} {
            set tmp [lindex $A $c]
            lset A $c [lindex $A $p]
            lset A $p $tmp
            set tmp [lindex $b $c]
            lset b $c [lindex $b $p]
            lset b $p $tmp
        }
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            set m [expr {[lindex $A $r $c] / [lindex $A $c $c]}]
            for {set k $c} {$k < $n} {incr k} {
                lset A $r $k [expr {[lindex $A $r $k] - $m * [lindex $A $c $k]}]
            }
            lset b $r [expr {[lindex $b $r] - $m * [lindex $b $c]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
        set s [lindex $b $r]
        for {set k [expr {$r + 1}]} {$k < $n} {incr k} {
            set s [expr {$s - [lindex $A $r $k] * [lindex $x $k]}]
        }
        lset x $r [expr {$s / [lindex $A $r $r]}]
    }
    return $x
}

# Real least squares: rows of the design matrix M and targets y; returns x.
proc ::tunella::meas::LeastSquares {M y} {
    set n [llength [lindex $M 0]]
    set A {}
    set b {}
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        for {set j 0} {$j < $n} {incr j} {
            set s 0.0
            foreach r $M {
                set s [expr {$s + [lindex $r $i] * [lindex $r $j]}]
            }
            lappend row $s
        }
        lappend A $row
        set s 0.0
        foreach r $M v $y {
            set s [expr {$s + [lindex $r $i] * $v}]
        }
        lappend b $s
    }
    return [Solve $A $b]
}

# fit_lp2 freqs gains -> dict h0 f0 q fc a b c err
# H(s) = H0*w0^2/(s^2 + s*w0/Q + w0^2), so 1/H(jw) = (c - a*w^2) + j*b*w with
# a = 1/(H0*w0^2), b = 1/(H0*w0*Q), c = 1/H0: linear in a, b, c. The real and imaginary
# parts of 1/H at each tone are the rows of a real least-squares problem, each weighted
# by |H| so that every tone counts by its relative error. A non-positive coefficient
# is no low-pass: the fit is rejected. err is the largest |H_fit/H - 1| over the tones.
proc ::tunella::meas::fit_lp2 {freqs gains} {
    variable pi
    if {[llength $freqs] < 2 || [llength $freqs] != [llength $gains]} {
        error "the fit needs at least two tones with a gain each"
    }
    # Frequencies in units of the largest tone keep the system well scaled.
    set wref [expr {2.0 * $pi * [tcl::mathfunc::max {*}$freqs]}]
    set M {}
    set y {}
    foreach f $freqs h $gains {
        if {!($f > 0)} {
            error "tone frequency $f is not positive"
        }
        set x [expr {2.0 * $pi * $f / $wref}]
        set weight [cabs $h]
        lassign [cdiv {1.0 0.0} $h] yr yi
        # unknowns: a*wref^2, b*wref, c
        lappend M [list [expr {-$weight * $x * $x}] 0.0 $weight]
        lappend y [expr {$weight * $yr}]
        lappend M [list 0.0 [expr {$weight * $x}] 0.0]
        lappend y [expr {$weight * $yi}]
    }
    lassign [LeastSquares $M $y] an bn c
    set a [expr {$an / ($wref * $wref)}]
    set b [expr {$bn / $wref}]
    foreach {name value} [list a $a b $b c $c] {
        if {!($value > 0)} {
            error "the fit is rejected: coefficient $name of 1/H is [format %.4g $value],\
                    not positive, so the tone gains are no second-order low-pass"
        }
    }
    set w0 [expr {sqrt($c / $a)}]
    set err 0.0
    foreach f $freqs h $gains {
        set w [expr {2.0 * $pi * $f}]
        set fit [cdiv {1.0 0.0} [list [expr {$c - $a * $w * $w}] [expr {$b * $w}]]]
        set err [expr {max($err, [cabs [csub [cdiv $fit $h] {1.0 0.0}]])}]
    }
    return [dict create h0 [expr {1.0 / $c}] f0 [expr {$w0 / (2.0 * $pi)}] \
            q [expr {sqrt($a * $c) / $b}] fc [f3db_lp2 $a $b $c] a $a b $b c $c err $err]
}

# Exact -3 dB frequency of 1/H = a*s^2 + b*s + c: |H(jw)|^2 = H0^2/2 with H0 = 1/c gives,
# in x = w^2, a^2*x^2 + (b^2 - 2*a*c)*x - c^2 = 0. The product of its roots is negative,
# so it has exactly one positive root, for any Q and any corner.
proc ::tunella::meas::f3db_lp2 {a b c} {
    variable pi
    set B [expr {$b * $b - 2.0 * $a * $c}]
    set disc [expr {sqrt($B * $B + 4.0 * $a * $a * $c * $c)}]
    if {$B >= 0} {
        set x [expr {2.0 * $c * $c / ($B + $disc)}]
    } else {
        set x [expr {($disc - $B) / (2.0 * $a * $a)}]
    }
    return [expr {sqrt($x) / (2.0 * $pi)}]
}

# ---- distortion, spur -----------------------------------------------------------------

# hd3 y dt f1 -> dict h1 h3 hd3_dbc: peak amplitudes at f1 and 3*f1 from single-bin DFTs.
proc ::tunella::meas::hd3 {y dt f1} {
    set h1 [cabs [dft1 $y $dt $f1]]
    set h3 [cabs [dft1 $y $dt [expr {3.0 * $f1}]]]
    if {!($h1 > 0)} {
        error "no fundamental at [Sec $f1] Hz"
    }
    if {!($h3 > 0)} {
        error "the third harmonic is exactly zero: HD3 is undefined"
    }
    return [dict create h1 $h1 h3 $h3 hd3_dbc [db [expr {$h1 / $h3}]]]
}

# spur y dt clock harmonics -> dict amp k: the largest tone at k*clock, k = 1..harmonics.
proc ::tunella::meas::spur {y dt clock harmonics} {
    if {![string is entier -strict $harmonics] || $harmonics < 1} {
        error "harmonics must be a positive integer, not $harmonics"
    }
    set best -1.0
    set which 0
    for {set k 1} {$k <= $harmonics} {incr k} {
        set amp [cabs [dft1 $y $dt [expr {$k * $clock}]]]
        if {$amp > $best} {
            set best $amp
            set which $k
        }
    }
    return [dict create amp $best k $which]
}

# ---- noise -------------------------------------------------------------------------------

# RMS of a noise density s (V/sqrt(Hz)) at frequencies f over [f1, f2]: the integral of
# s^2. Between two points s^2 is a power law of f (a straight line in log-log), which is
# exact for white, 1/f and f^2 segments; where a point is zero the power is taken linear
# in log f instead. The band must lie inside the swept frequencies.
proc ::tunella::meas::noise_rms {f s f1 f2} {
    set n [llength $f]
    if {$n < 2 || [llength $s] != $n} {
        error "noise spectrum of [llength $f] frequencies and [llength $s] densities"
    }
    if {!($f1 > 0 && $f2 > $f1)} {
        error "noise band \[$f1, $f2\] Hz is empty or not positive"
    }
    set prev 0.0
    foreach x $f v $s {
        if {!($x > $prev)} {
            error "noise frequencies must be positive and rising ($x Hz after $prev Hz)"
        }
        if {$v < 0} {
            error "negative noise density $v"
        }
        set prev $x
    }
    set lo [lindex $f 0]
    set hi [lindex $f end]
    if {$f1 < $lo * (1 - 1e-9) || $f2 > $hi * (1 + 1e-9)} {
        error "noise band \[[Sec $f1], [Sec $f2]\] Hz lies outside the spectrum\
                \[[Sec $lo], [Sec $hi]\] Hz"
    }
    set total 0.0
    for {set i 0} {$i < $n - 1} {incr i} {
        set fa [lindex $f $i]
        set fb [lindex $f [expr {$i + 1}]]
        set ua [expr {max($fa, $f1)}]
        set ub [expr {min($fb, $f2)}]
        if {$ub <= $ua} continue
        set pa [expr {[lindex $s $i] ** 2}]
        set pb [expr {[lindex $s [expr {$i + 1}]] ** 2}]
        set span [expr {log($fb / $fa)}]
        if {$pa > 0 && $pb > 0} {
            set k [expr {log($pb / $pa) / $span}]
            if {abs($k + 1) < 1e-9} {
                set part [expr {$pa * $fa * log($ub / $ua)}]
            } else {
                set part [expr {$pa * $fa / ($k + 1)
                        * (($ub / $fa) ** ($k + 1) - ($ua / $fa) ** ($k + 1))}]
            }
        } else {
            # p(f) = pa + m*ln(f/fa): integral of ln(f/fa) df is f*(ln(f/fa) - 1).
            set m [expr {($pb - $pa) / $span}]
            set part [expr {$pa * ($ub - $ua) + $m * ($ub * (log($ub / $fa) - 1)
                    - $ua * (log($ua / $fa) - 1))}]
        }
        set total [expr {$total + $part}]
    }
    return [expr {sqrt($total)}]
}

# Dynamic range: a sine of peak vin_pk at the input, gain |H|, against vn rms of noise.
proc ::tunella::meas::dynamic_range {vin_pk gain vn} {
    if {!($vn > 0)} {
        error "output noise is $vn: no dynamic range"
    }
    return [db [expr {$vin_pk / sqrt(2.0) * $gain / $vn}]]
}

# |H| at frequency fx from a swept complex ratio: the swept point itself, or |H|
# interpolated in log-log between its neighbours.
proc ::tunella::meas::gain_at {f h fx} {
    set n [llength $f]
    if {$fx < [lindex $f 0] * (1 - 1e-9) || $fx > [lindex $f end] * (1 + 1e-9)} {
        error "[Sec $fx] Hz lies outside the sweep \[[Sec [lindex $f 0]], [Sec [lindex $f end]]\] Hz"
    }
    for {set i 0} {$i < $n} {incr i} {
        if {abs([lindex $f $i] - $fx) <= 1e-9 * $fx} {
            return [cabs [lindex $h $i]]
        }
    }
    set i [locate $f $fx]
    set fa [lindex $f $i]
    set fb [lindex $f [expr {$i + 1}]]
    set ga [cabs [lindex $h $i]]
    set gb [cabs [lindex $h [expr {$i + 1}]]]
    if {!($ga > 0 && $gb > 0 && $fa > 0)} {
        error "cannot interpolate |H| at [Sec $fx] Hz: zero gain or frequency beside it"
    }
    set u [expr {log($fx / $fa) / log($fb / $fa)}]
    return [expr {exp(log($ga) + $u * (log($gb) - log($ga)))}]
}

# ---- frequency response and the input common-mode window -------------------------------

# corner_freq f gdb drop ?shape? -> the first frequency above the lowest at which the gain
# gdb (dB) has fallen drop dB below its value at the lowest frequency: with shape parabola
# (the default) on the parabola in log f through the two points beside it and the next one
# (the one before at the sweep's end; the straight line where there are only two points),
# with shape line on the straight line in dB against log f between the two. A sweep that
# never falls that far is an error.
proc ::tunella::meas::corner_freq {f gdb drop {shape parabola}} {
    if {$shape ni {parabola line}} {
        error "corner_freq: shape is parabola or line, not '$shape'"
    }
    set n [llength $f]
    if {$n < 2 || [llength $gdb] != $n} {
        error "the sweep has fewer than two points, or gains and frequencies differ in number"
    }
    if {!([lindex $f 0] > 0)} {
        error "the sweep starts at [lindex $f 0] Hz: not above zero"
    }
    set level [expr {[lindex $gdb 0] - $drop}]
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $gdb $i] <= $level} break
    }
    if {$i == $n} {
        error "the gain never falls [format %.4g $drop] dB below [format %.4g [lindex $gdb 0]] dB\
                (sweep to [format %.4g [lindex $f end]] Hz)"
    }
    set xa [expr {log([lindex $f [expr {$i - 1}]])}]
    set xb [expr {log([lindex $f $i])}]
    set ga [lindex $gdb [expr {$i - 1}]]
    set gb [lindex $gdb $i]
    set u [expr {$ga == $gb ? 0.0 : double($ga - $level) / ($ga - $gb)}]
    set x [expr {$xa + $u * ($xb - $xa)}]
    if {$n >= 3 && $shape eq "parabola"} {
        set k [expr {$i + 1 < $n ? $i + 1 : $i - 2}]
        set xs [list $xa $xb [expr {log([lindex $f $k])}]]
        set gs [list $ga $gb [lindex $gdb $k]]
        # bisection on the parabola between the two points beside the crossing
        set lo $xa
        set hi $xb
        for {set m 0} {$m < 60} {incr m} {
            set mid [expr {($lo + $hi) / 2.0}]
            if {[Parabola $xs $gs $mid] > $level} {
                set lo $mid
            } else {
                set hi $mid
            }
        }
        set x [expr {($lo + $hi) / 2.0}]
    }
    return [expr {exp($x)}]
}

# the parabola through three points (xs, ys), at x (Lagrange)
proc ::tunella::meas::Parabola {xs ys x} {
    lassign $xs x0 x1 x2
    lassign $ys y0 y1 y2
    return [expr {$y0 * ($x - $x1) * ($x - $x2) / (($x0 - $x1) * ($x0 - $x2))
                + $y1 * ($x - $x0) * ($x - $x2) / (($x1 - $x0) * ($x1 - $x2))
                + $y2 * ($x - $x0) * ($x - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
}

# cm_window offsets h0_db fc ?fc_tol? ?h0_tol_db? -> dict down up window down_open up_open.
# One run per input common-mode offset (V from VCM; one of them 0): its H0 in dB and its fc.
# A run's deviation is the larger of |fc/fc(0) - 1| / fc_tol and |H0 - H0(0)| / h0_tol_db.
# Going out from 0 on each side, the extent is the offset at which the deviation first
# reaches 1, linear between the last run within the limits and the first beyond them; a
# side on which every run stays within them gives its farthest offset (side_open 1: a lower
# bound). window is the smaller extent; all three in V, extents positive.
proc ::tunella::meas::cm_window {offsets h0 fc {fc_tol 0.02} {h0_tol 0.2}} {
    if {[llength $h0] != [llength $offsets] || [llength $fc] != [llength $offsets]} {
        error "cm_window: [llength $offsets] offsets, [llength $h0] H0 and [llength $fc] fc"
    }
    set runs [lsort -real -index 0 [lmap o $offsets h $h0 f $fc {list $o $h $f}]]
    set zero [lsearch -exact [lmap r $runs {expr {abs([lindex $r 0]) < 1e-9}}] 1]
    if {$zero < 0} {
        error "cm_window: no run at offset 0 (VCM itself)"
    }
    if {$zero == 0 || $zero == [llength $runs] - 1} {
        error "cm_window: no run [expr {$zero == 0 ? {below} : {above}}] VCM"
    }
    lassign [lindex $runs $zero] - h00 fc0
    if {!($fc0 > 0)} {
        error "cm_window: fc at VCM is $fc0"
    }
    set dev [lmap r $runs {
        lassign $r - h f
        expr {max(abs($f / $fc0 - 1.0) / $fc_tol, abs($h - $h00) / $h0_tol)}
    }]
    set result {}
    foreach side {down up} step {-1 1} {
        set i $zero
        set extent ""
        while {1} {
            set j [expr {$i + $step}]
            if {$j < 0 || $j >= [llength $runs]} break
            set dj [lindex $dev $j]
            if {$dj >= 1.0} {
                set di [lindex $dev $i]
                set oi [lindex $runs $i 0]
                set oj [lindex $runs $j 0]
                set extent [expr {abs($oi + (1.0 - $di) / ($dj - $di) * ($oj - $oi))}]
                break
            }
            set i $j
        }
        dict set result ${side}_open [expr {$extent eq ""}]
        if {$extent eq ""} {
            set extent [expr {abs([lindex $runs $i 0])}]
        }
        dict set result $side $extent
    }
    dict set result window [expr {min([dict get $result down], [dict get $result up])}]
    return $result
}

# vcm_load i v dv -> dict rout load load_sink load_source sink_open source_open. A swept
# current i into a node (A, ascending, through 0) and the node's voltage v: rout is the slope
# dv/di between the two points beside i = 0 (ohm); load_sink (i < 0: the node sources current
# to a load) and load_source (i > 0) are the least |i| at which |v - v(0)| reaches dv (linear
# between points), or the sweep's end on that side (side_open 1: a lower bound); load is the
# smaller of the two.
proc ::tunella::meas::vcm_load {i v dv} {
    set n [llength $i]
    if {$n < 3 || [llength $v] != $n} {
        error "vcm_load: the sweep has fewer than three points, or currents and voltages differ in number"
    }
    for {set k 1} {$k < $n} {incr k} {
        if {!([lindex $i $k] > [lindex $i [expr {$k - 1}]])} {
            error "vcm_load: the swept current does not rise at point $k"
        }
    }
    if {!([lindex $i 0] < 0 && [lindex $i end] > 0)} {
        error "vcm_load: the sweep [lindex $i 0] to [lindex $i end] A does not pass through 0"
    }
    set k [locate $i 0.0]
    if {[lindex $i $k] == 0.0} {
        set v0 [lindex $v $k]
        set a [expr {$k - 1}]
        set b [expr {$k + 1}]
    } else {
        set v0 [value_at $i $v 0.0]
        set a $k
        set b [expr {$k + 1}]
    }
    set rout [expr {([lindex $v $b] - [lindex $v $a]) / ([lindex $i $b] - [lindex $i $a])}]
    set result [dict create rout $rout]
    foreach side {sink source} start [list $a $b] step {-1 1} {
        set prev [list 0.0 0.0]
        set load ""
        for {set m $start} {$m >= 0 && $m < $n} {incr m $step} {
            set x [expr {abs([lindex $i $m])}]
            set d [expr {abs([lindex $v $m] - $v0)}]
            if {$d >= $dv} {
                lassign $prev xp dp
                set load [expr {$xp + ($dv - $dp) / ($d - $dp) * ($x - $xp)}]
                break
            }
            set prev [list $x $d]
        }
        dict set result ${side}_open [expr {$load eq ""}]
        if {$load eq ""} {
            set load [lindex $prev 0]
        }
        dict set result load_$side $load
    }
    dict set result load [expr {min([dict get $result load_sink], [dict get $result load_source])}]
    return $result
}

# ---- stability -------------------------------------------------------------------------

# phase_margin f T -> dict pm fc reason. T is the loop gain, complex at each frequency,
# defined so that a negative-feedback loop has T(0) real and positive. T(0) is its value
# at the lowest swept frequency. If |T(0)| <= 1 or Re T(0) <= 0 the loop has no margin:
# pm is -180. Otherwise the phase is unwrapped from there upward, and
# pm = 180 + phase(T) at the first frequency where |T| falls to 1 (log-log interpolation
# between the points beside it). A sweep in which |T| never falls to 1 is an error.
proc ::tunella::meas::phase_margin {f T} {
    variable pi
    set n [llength $f]
    if {$n < 2 || [llength $T] != $n} {
        error "loop gain of [llength $T] values at [llength $f] frequencies"
    }
    set t0 [lindex $T 0]
    set m0 [cabs $t0]
    if {!($m0 > 1)} {
        return [dict create pm -180.0 fc "" reason "|T(0)| is [format %.4g $m0], not above 1"]
    }
    if {!([lindex $t0 0] > 0)} {
        return [dict create pm -180.0 fc "" reason "T(0) is [format %.4g [lindex $t0 0]][format %+.4g [lindex $t0 1]]j: positive feedback"]
    }
    set phase [carg $t0]
    set raw $phase
    set mag $m0
    for {set i 1} {$i < $n} {incr i} {
        set z [lindex $T $i]
        set m [cabs $z]
        set r [carg $z]
        set d [expr {$r - $raw}]
        while {$d > $pi} {set d [expr {$d - 2 * $pi}]}
        while {$d <= -$pi} {set d [expr {$d + 2 * $pi}]}
        set next [expr {$phase + $d}]
        if {$m <= 1} {
            # |T| falls to 1 between points i-1 and i: fraction u of the way in log f.
            if {$m > 0} {
                set u [expr {log($mag) / (log($mag) - log($m))}]
            } else {
                set u 1.0
            }
            set fa [lindex $f [expr {$i - 1}]]
            set fb [lindex $f $i]
            set fc [expr {$fa > 0 ? exp(log($fa) + $u * (log($fb) - log($fa))) : $fa + $u * ($fb - $fa)}]
            set pc [expr {$phase + $u * $d}]
            return [dict create pm [expr {180.0 + $pc * 180.0 / $pi}] fc $fc reason ""]
        }
        set phase $next
        set raw $r
        set mag $m
    }
    error "|T| stays above 1 up to [Sec [lindex $f end]] Hz: no crossing, the phase margin\
            is undecided"
}

# ---- temperature coefficient -----------------------------------------------------------

# Box method: (max - min) / (mean * span) in ppm per degree.
proc ::tunella::meas::tempco {values span} {
    if {[llength $values] < 2} {
        error "the box method needs at least two values"
    }
    if {!($span > 0)} {
        error "temperature span must be positive, not $span"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    if {!($mean > 0)} {
        error "the mean of the values is $mean, not positive"
    }
    set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    return [expr {$spread / ($mean * $span) * 1e6}]
}

# ---- active supply current ------------------------------------------------------------

# supply_total macro logic clock_pin ready_macro ready_logic -> the macro's active supply
# current as the sum of its measured parts (benches/supply.tcl): the macro with seq_wake
# behavioural, seq_wake's own supply, and the current into seq_wake's clock input. The macro's
# and the logic's parts must be currents drawn (above zero); the clock input's may also be
# zero within 1 pA (1e-6, in the unit of the parts, uA), as it is once seq_wake has stopped its
# clock: two equal gate currents subtracted leave round-off of either sign. READY must rise in
# the two runs within a quarter of a clock period of each other (0.125 us, in the unit of the
# two times, us): otherwise the logic's stand-in inputs no longer wake it as the macro does.
proc ::tunella::meas::supply_total {macro logic clock_pin ready_macro ready_logic} {
    foreach {name value} [list macro $macro logic $logic clock_pin $clock_pin \
            ready_macro $ready_macro ready_logic $ready_logic] {
        if {![string is double -strict $value] || [catch {expr {$value * 0.0}}]} {
            error "the $name figure '$value' is not a finite number"
        }
    }
    foreach {name value floor} [list macro $macro 0 logic $logic 0 clock_pin $clock_pin -1e-6] {
        if {!($value > $floor)} {
            error "the $name part, $value, is not a current drawn from the supply"
        }
    }
    if {abs($ready_macro - $ready_logic) > 0.125} {
        error "READY rises at $ready_logic us in the logic's run against $ready_macro us in\
                the macro's: the logic's stand-in inputs do not wake it as the macro does"
    }
    return [expr {$macro + $logic + $clock_pin}]
}
