# The model's parameters from block simulations, and its agreement with the transistors.
# Sourced after the package tunella::meas (meas/itail.tcl, meas/gmcell.tcl, benches/model.tcl),
# into the same namespace.
#
#   settled_mean   a record's mean over its last span, checked against the span before
#   poly_slope     slope at a point of a least-squares polynomial through a swept curve
#   thermal_voltage, slope_factor   UT = k T / q and n = I_tail / (2 UT gm)
#   tanh_error     largest departure of a swept I1 - I2 from I_tail tanh(Vd / (2 n UT))
#   admittance     conductance and capacitance of a complex current over a complex voltage
#   fit_flicker    white density and flicker corner of a noise density S^2 = a (1 + fc / f)
#   fc_error_pct   100 |fc_model / fc_transistor - 1|

namespace eval ::tunella::meas {}

# settled_mean t y span tol -> {mean drift}: the mean over the record's last `span` seconds
# and its relative change from the mean over the span before (drift, a fraction). A drift
# above tol, or a record shorter than two spans, is an error.
proc ::tunella::meas::settled_mean {t y span tol} {
    check_record $t $y
    set t1 [lindex $t end]
    set tm [expr {$t1 - $span}]
    set t0 [expr {$t1 - 2.0 * $span}]
    check_window $t $t0 $t1 "two spans of [Sec $span] s"
    set last [window_mean $t $y $tm $t1]
    set before [window_mean $t $y $t0 $tm]
    if {$last == 0} {
        error "the mean over the last [Sec $span] s is zero"
    }
    set drift [expr {($last - $before) / abs($last)}]
    if {abs($drift) > $tol} {
        error "not settled: the mean over the last [Sec $span] s moved\
                [format %.3g [expr {100.0 * $drift}]] % from the span before (at most\
                [format %.3g [expr {100.0 * $tol}]] %)"
    }
    return [list $last $drift]
}

# poly_slope x y x0 half degree -> dy/dx at x0 of the least-squares polynomial of the given
# degree in (x - x0) through the points with |x - x0| <= half. At least degree + 2 points
# are needed, on both sides of x0.
proc ::tunella::meas::poly_slope {x y x0 half degree} {
    if {[llength $x] != [llength $y]} {
        error "poly_slope: [llength $x] abscissae and [llength $y] values"
    }
    set rows {}
    set targets {}
    set below 0
    set above 0
    foreach xi $x yi $y {
        set u [expr {$xi - $x0}]
        if {abs($u) > $half * (1.0 + 1e-9)} {
            continue
        }
        if {$u < 0} {
            incr below
        } elseif {$u > 0} {
            incr above
        }
        # scaled powers keep the normal equations well conditioned
        set s [expr {$u / $half}]
        set row {}
        for {set k 0} {$k <= $degree} {incr k} {
            lappend row [expr {$s ** $k}]
        }
        lappend rows $row
        lappend targets $yi
    }
    if {[llength $rows] < $degree + 2 || !$below || !$above} {
        error "poly_slope: [llength $rows] points within [format %.4g $half] of [format %.4g $x0]\
                ($below below, $above above); a degree-$degree fit needs [expr {$degree + 2}],\
                on both sides"
    }
    set c [LeastSquares $rows $targets]
    return [expr {[lindex $c 1] / $half}]
}

# UT = k T / q at temp_c degrees Celsius, with the NIST 1998 k and q of constants.vams
# (OpenVAF's default, which gm_va uses).
proc ::tunella::meas::thermal_voltage {temp_c} {
    set t [expr {$temp_c + 273.15}]
    if {!($t > 0)} {
        error "temperature $temp_c C is below absolute zero"
    }
    return [expr {1.3806503e-23 * $t / 1.602176462e-19}]
}

# n = I_tail / (2 UT gm): the slope factor that makes gm_va's gm at zero equal the cell's.
proc ::tunella::meas::slope_factor {itail gm temp_c} {
    if {!($itail > 0) || !($gm > 0)} {
        error "slope_factor: the tail current ([format %.4g $itail] A) and gm ([format %.4g $gm] S)\
                must be positive"
    }
    return [expr {$itail / (2.0 * [thermal_voltage $temp_c] * $gm)}]
}

# tanh_error vd id itail n ut span -> max |id - itail tanh(vd / (2 n ut))| / itail over
# |vd| <= span: how far the swept cell departs from the model's transfer (id = I1 - I2).
proc ::tunella::meas::tanh_error {vd id itail n ut span} {
    set worst -1.0
    foreach v $vd i $id {
        if {abs($v) <= $span * (1.0 + 1e-9)} {
            set e [expr {abs($i - $itail * tanh($v / (2.0 * $n * $ut))) / $itail}]
            if {$e > $worst} {
                set worst $e
            }
        }
    }
    if {$worst < 0} {
        error "tanh_error: no swept point within [format %.4g $span] V"
    }
    return $worst
}

# admittance f i v -> {g c}: Y = i / v (complex {re im} pairs) at f hertz; g = Re Y,
# c = Im Y / (2 pi f).
proc ::tunella::meas::admittance {f i v} {
    if {!($f > 0)} {
        error "admittance: frequency [format %.4g $f] Hz is not positive"
    }
    lassign [cdiv $i $v] g b
    return [list $g [expr {$b / (2.0 * acos(-1.0) * $f)}]]
}

# fit_flicker f s f1 f2 -> {white corner}: the least-squares fit (relative error) of the
# power density s^2 = white (1 + corner / f) to a noise density s (unit/sqrt(Hz)) over the
# swept points in [f1, f2]; white in unit^2/Hz. A corner that comes out negative (no
# flicker to see) is an error unless it is within 1e-3 of the band's low end, when it is 0.
proc ::tunella::meas::fit_flicker {f s f1 f2} {
    set rows {}
    set ones {}
    foreach fi $f si $s {
        if {$fi < $f1 * (1.0 - 1e-9) || $fi > $f2 * (1.0 + 1e-9)} {
            continue
        }
        if {!($si > 0)} {
            error "fit_flicker: density [format %.4g $si] at [format %.4g $fi] Hz is not positive"
        }
        set p [expr {$si * $si}]
        lappend rows [list [expr {1.0 / $p}] [expr {1.0 / ($fi * $p)}]]
        lappend ones 1.0
    }
    if {[llength $rows] < 3} {
        error "fit_flicker: [llength $rows] swept points in [format %.6g $f1] to\
                [format %.6g $f2] Hz; at least 3 are needed"
    }
    lassign [LeastSquares $rows $ones] a b
    if {!($a > 0)} {
        error "fit_flicker: the white part comes out [format %.4g $a], not positive"
    }
    set corner [expr {$b / $a}]
    if {$corner < 0} {
        if {$corner < -1e-3 * $f1} {
            error "fit_flicker: the density falls less than white towards low frequency\
                    (corner [format %.4g $corner] Hz)"
        }
        set corner 0.0
    }
    return [list $a $corner]
}

# 100 |fc_model / fc_transistor - 1|
proc ::tunella::meas::fc_error_pct {fc_model fc_transistor} {
    if {!($fc_model > 0) || !($fc_transistor > 0)} {
        error "fc_error_pct: the corners ([format %.6g $fc_model], [format %.6g $fc_transistor] Hz)\
                must be positive"
    }
    return [expr {100.0 * abs($fc_model / $fc_transistor - 1.0)}]
}

# ---- long records on the model: intermodulation, spectra, seeded noise ------------------

# im3 y dt f1 f2 -> dict h1 h2 lo hi im3_dbc: the peak amplitudes at the two tones and at
# the third-order products 2 f1 - f2 (lo) and 2 f2 - f1 (hi), from single-bin DFTs;
# im3_dbc = 20 log10(mean(h1, h2) / max(lo, hi)).
proc ::tunella::meas::im3 {y dt f1 f2} {
    if {!($f2 > $f1 && 2.0 * $f1 - $f2 > 0)} {
        error "im3: tones [Sec $f1] and [Sec $f2] Hz must rise, with 2 f1 - f2 above zero"
    }
    set out {}
    foreach key {h1 h2 lo hi} f [list $f1 $f2 [expr {2.0 * $f1 - $f2}] [expr {2.0 * $f2 - $f1}]] {
        dict set out $key [cabs [dft1 $y $dt $f]]
    }
    dict with out {
        if {!($h1 > 0 && $h2 > 0)} {
            error "im3: no output at one of the tones"
        }
        set worst [expr {max($lo, $hi)}]
        if {!($worst > 0)} {
            error "im3: both third-order products are exactly zero: IM3 is undefined"
        }
    }
    dict set out im3_dbc [db [expr {0.5 * ($h1 + $h2) / $worst}]]
    return $out
}

# fft re im ?sign? -> {re im}: X(k) = sum over m of x(m) exp(sign j 2 pi k m / N), for N a
# power of two (iterative radix 2); sign -1 is the forward transform, +1 the inverse
# (unscaled: divide by N).
proc ::tunella::meas::fft {re im {sign -1}} {
    set n [llength $re]
    if {$n < 2 || ($n & ($n - 1)) || [llength $im] != $n} {
        error "fft: [llength $re] real and [llength $im] imaginary parts; N must be a power of two"
    }
    # bit-reversed order
    set j 0
    for {set i 1} {$i < $n} {incr i} {
        set bit [expr {$n >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j ^ $bit}]
        if {$i < $j} {
            set x [lindex $re $i]
            lset re $i [lindex $re $j]
            lset re $j $x
            set x [lindex $im $i]
            lset im $i [lindex $im $j]
            lset im $j $x
        }
    }
    set w [expr {$sign * 2.0 * acos(-1.0) / $n}]
    set cr {}
    set ci {}
    for {set k 0} {$k < $n / 2} {incr k} {
        lappend cr [expr {cos($w * $k)}]
        lappend ci [expr {sin($w * $k)}]
    }
    for {set len 2} {$len <= $n} {set len [expr {2 * $len}]} {
        set h [expr {$len / 2}]
        set step [expr {$n / $len}]
        for {set s 0} {$s < $n} {incr s $len} {
            for {set k 0} {$k < $h} {incr k} {
                set a [expr {$s + $k}]
                set b [expr {$a + $h}]
                set wr [lindex $cr [expr {$k * $step}]]
                set wi [lindex $ci [expr {$k * $step}]]
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                lset re $a [expr {$ar + $tr}]
                lset im $a [expr {$ai + $ti}]
                lset re $b [expr {$ar - $tr}]
                lset im $b [expr {$ai - $ti}]
            }
        }
    }
    return [list $re $im]
}

# psd y dt -> {f s}: the one-sided power density (unit^2/Hz) of N = 2^m uniform samples
# (step dt, their mean removed, no window): s(k) = 2 |X(k)|^2 dt / N at f(k) = k / (N dt),
# k = 1 .. N/2 - 1.
proc ::tunella::meas::psd {y dt} {
    set n [llength $y]
    set mean [expr {[tcl::mathop::+ 0.0 {*}$y] / $n}]
    lassign [fft [lmap v $y {expr {$v - $mean}}] [lrepeat $n 0.0]] re im
    set f {}
    set s {}
    for {set k 1} {$k < $n / 2} {incr k} {
        lappend f [expr {$k / ($n * $dt)}]
        lappend s [expr {2.0 * ([lindex $re $k] ** 2 + [lindex $im $k] ** 2) * $dt / $n}]
    }
    return [list $f $s]
}

# band_rms f s f1 f2 -> the rms of a power density over [f1, f2]: the sum of s df over its
# evenly spaced bins there (df from the first two bins). The band must hold a bin.
proc ::tunella::meas::band_rms {f s f1 f2} {
    if {[llength $f] < 2 || [llength $s] != [llength $f]} {
        error "band_rms: [llength $f] frequencies and [llength $s] densities"
    }
    set df [expr {[lindex $f 1] - [lindex $f 0]}]
    set total 0.0
    set bins 0
    foreach x $f p $s {
        if {$x >= $f1 && $x <= $f2} {
            set total [expr {$total + $p * $df}]
            incr bins
        }
    }
    if {!$bins} {
        error "band_rms: no bin in [Sec $f1] to [Sec $f2] Hz"
    }
    return [expr {sqrt($total)}]
}

# shaped_noise n dt white corner seed -> n samples (step dt, N = 2^m) of seeded gaussian
# noise whose one-sided density is white (1 + corner / f), in unit^2/Hz: white samples of
# variance white / (2 dt) from Tcl's generator seeded with seed (Box-Muller), shaped in
# frequency by sqrt(1 + corner / f) (DC taken out), circular over the n samples.
proc ::tunella::meas::shaped_noise {n dt white corner seed} {
    if {!($white >= 0 && $corner >= 0 && $dt > 0)} {
        error "shaped_noise: white [format %.4g $white], corner [format %.4g $corner] and\
                dt [format %.4g $dt] must not be negative"
    }
    expr {srand($seed)}
    set sigma [expr {sqrt($white / (2.0 * $dt))}]
    set pi2 [expr {2.0 * acos(-1.0)}]
    set x {}
    while {[llength $x] < $n} {
        set u [expr {1.0 - rand()}]
        set v [expr {rand()}]
        set r [expr {$sigma * sqrt(-2.0 * log($u))}]
        lappend x [expr {$r * cos($pi2 * $v)}] [expr {$r * sin($pi2 * $v)}]
    }
    set x [lrange $x 0 [expr {$n - 1}]]
    if {$corner == 0} {
        return $x
    }
    lassign [fft $x [lrepeat $n 0.0]] re im
    lset re 0 0.0
    lset im 0 0.0
    for {set k 1} {$k < $n} {incr k} {
        set f [expr {min($k, $n - $k) / ($n * $dt)}]
        set g [expr {sqrt(1.0 + $corner / $f)}]
        lset re $k [expr {$g * [lindex $re $k]}]
        lset im $k [expr {$g * [lindex $im $k]}]
    }
    lassign [fft $re $im 1] re im
    return [lmap v $re {expr {$v / $n}}]
}

# log_bands f p per_decade -> list of {f density}: a power density p (unit^2/Hz, at evenly
# spaced f) averaged over bands of 1/per_decade decade, each band's geometric centre and the
# square root of its mean power (unit/sqrt(Hz)); bands without a bin are left out.
proc ::tunella::meas::log_bands {f p per_decade} {
    if {!($per_decade > 0) || [llength $f] != [llength $p]} {
        error "log_bands: [llength $f] frequencies, [llength $p] densities, $per_decade bands a decade"
    }
    set sums {}
    foreach x $f v $p {
        if {$x > 0} {
            set b [expr {int(floor(log10($x) * $per_decade + 1e-9))}]
            dict incr counts $b
            dict set sums $b [expr {([dict exists $sums $b] ? [dict get $sums $b] : 0.0) + $v}]
        }
    }
    set out {}
    foreach b [lsort -integer [dict keys $sums]] {
        lappend out [list [expr {10.0 ** (($b + 0.5) / $per_decade)}] \
                         [expr {sqrt([dict get $sums $b] / [dict get $counts $b])}]]
    }
    return $out
}
