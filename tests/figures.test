# Tests of the figure procs (meas/lib/figures.tcl) and of the scripts' shared procs
# (meas/lib/cli.tcl), on values computed here analytically.

source [file join [file dirname [file normalize [info script]]] common.tcl]

set pi [expr {acos(-1.0)}]

# H(j 2 pi f) of H0 w0^2/(s^2 + s w0/Q + w0^2), as {re im}.
proc lp2 {f h0 f0 q} {
    set x [expr {$f / $f0}]
    set dr [expr {1.0 - $x * $x}]
    set di [expr {$x / $q}]
    set m [expr {$dr * $dr + $di * $di}]
    return [list [expr {$h0 * $dr / $m}] [expr {-$h0 * $di / $m}]]
}

# f0 for a -3 dB point fc at quality factor q.
proc f0_of {fc q} {
    set m [expr {2.0 - 1.0 / ($q * $q)}]
    return [expr {$fc / sqrt(($m + sqrt($m * $m + 4.0)) / 2.0)}]
}

set tones {20e3 60e3 100e3 140e3}

test figures-1.1 {complex arithmetic} -body {
    list [cmul {1 2} {3 4}] [cdiv {-5.0 10.0} {3 4}] [cabs {3 4}] [csub {1 1} {0.5 2}] \
         [format %.6f [carg {0 -1}]]
} -result {{-5 10} {1.0 2.0} 5.0 {0.5 -1} -1.570796}

test figures-1.2 {division by zero} -body {
    cdiv {1 0} {0 0}
} -returnCodes error -result {complex division by zero}

test figures-2.1 {fit_lp2 recovers corners between, below and at the tones, any Q} -body {
    lmap {fc q h0} {89e3 0.7071067811865476 1.0  74e3 0.65 0.97  100e3 1.2 0.95
                    30e3 0.5 1.0  250e3 2.0 1.1} {
        set f0 [f0_of $fc $q]
        set fit [fit_lp2 $tones [lmap f $tones {lp2 $f $h0 $f0 $q}]]
        list [near [dict get $fit fc] $fc 1e-9] [near [dict get $fit f0] $f0 1e-9] \
             [near [dict get $fit q] $q 1e-9] [near [dict get $fit h0] $h0 1e-9] \
             [expr {[dict get $fit err] < 1e-9}]
    }
} -result {{1 1 1 1 1} {1 1 1 1 1} {1 1 1 1 1} {1 1 1 1 1} {1 1 1 1 1}}

test figures-2.2 {fit_lp2 from two tones} -body {
    set fit [fit_lp2 {40e3 120e3} [lmap f {40e3 120e3} {lp2 $f 1.0 95e3 0.8}]]
    list [near [dict get $fit f0] 95e3 1e-9] [near [dict get $fit q] 0.8 1e-9]
} -result {1 1}

test figures-2.3 {fit_lp2 rejects gains that rise with frequency} -body {
    # H = 1 + j f/50 kHz: 1/H has a negative imaginary part, so b < 0.
    fit_lp2 $tones [lmap f $tones {list 1.0 [expr {$f / 50e3}]}]
} -returnCodes error -match glob -result {the fit is rejected: coefficient b of 1/H is *not positive*}

test figures-2.4 {fit_lp2: one tone cannot determine it} -body {
    fit_lp2 {20e3} {{1 0}}
} -returnCodes error -result {the fit needs at least two tones with a gain each}

test figures-2.5 {fit_lp2: the same tone twice is singular} -body {
    fit_lp2 {20e3 20e3} [list [lp2 20e3 1 1e5 0.7] [lp2 20e3 1 1e5 0.7]]
} -returnCodes error -match glob -result {the fit is singular*}

test figures-3.1 {f3db_lp2: Butterworth at f0, Q 0.5 at sqrt(sqrt(2) - 1)*f0} -body {
    set w0 [expr {2 * $pi * 1e5}]
    list [near [f3db_lp2 [expr {1 / $w0 ** 2}] [expr {sqrt(2) / $w0}] 1.0] 1e5 1e-12] \
         [near [f3db_lp2 [expr {1 / $w0 ** 2}] [expr {2 / $w0}] 1.0] \
               [expr {1e5 * sqrt(sqrt(2) - 1)}] 1e-12]
} -result {1 1}

test figures-3.2 {f3db_lp2: a peaking response, |H(fc)| = H0/sqrt(2) exactly} -body {
    set f0 73.5e3
    set q 3.0
    set w0 [expr {2 * $pi * $f0}]
    set fc [f3db_lp2 [expr {1 / $w0 ** 2}] [expr {1 / ($w0 * $q)}] 1.0]
    list [expr {$fc > $f0}] [near [cabs [lp2 $fc 1.0 $f0 $q]] [expr {1 / sqrt(2)}] 1e-12]
} -result {1 1}

test figures-4.1 {tone_gains: the ratio at each tone, other tones no leak} -body {
    set n 2000
    set dt 25e-9
    set in {}
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {$k * $dt}]
        set a 0.0
        set b 0.0
        foreach f $tones p {0.1 0.2 0.3 0.4} {
            lassign [lp2 $f 1.0 89e3 0.7071] hr hi
            set a [expr {$a + cos(2 * $pi * $f * $x + $p)}]
            set b [expr {$b + hypot($hr, $hi) * cos(2 * $pi * $f * $x + $p + atan2($hi, $hr))}]
        }
        lappend in $a
        lappend out $b
    }
    set g [tone_gains $in $out $dt $tones]
    lmap f $tones z $g {
        expr {[cabs [csub $z [lp2 $f 1.0 89e3 0.7071]]] < 1e-9}
    }
} -result {1 1 1 1}

test figures-4.2 {tone_gains: a tone missing at the input} -body {
    set in {}
    for {set k 0} {$k < 2000} {incr k} {
        lappend in [expr {cos(2 * $pi * 20e3 * $k * 25e-9)}]
    }
    tone_gains $in $in 25e-9 {20e3 60e3}
} -returnCodes error -result {the input holds no tone at 60000 Hz}

test figures-5.1 {hd3: 40 dBc} -body {
    set y {}
    for {set k 0} {$k < 1000} {incr k} {
        set w [expr {2 * $pi * 20e3 * $k * 50e-9}]
        lappend y [expr {0.01 * cos($w) + 1e-4 * cos(3 * $w + 1) + 3e-4 * cos(2 * $w)}]
    }
    set r [hd3 $y 50e-9 20e3]
    list [format %.6f [dict get $r hd3_dbc]] [format %.3e [dict get $r h3]]
} -result {40.000000 1.000e-04}

test figures-5.2 {hd3: no third harmonic at all} -body {
    hd3 [lrepeat 100 0.0] 1e-6 1e4
} -returnCodes error -match glob -result {no fundamental*}

test figures-6.1 {noise_rms: flat 1 uV/sqrt(Hz) over 1 to 200 kHz is 446.09 uV} -body {
    set f {}
    for {set k 0} {$k <= 50} {incr k} {
        lappend f [expr {10.0 ** (2 + $k / 10.0)}]
    }
    format %.4f [expr {1e6 * [noise_rms $f [lrepeat 51 1e-6] 1e3 200e3]}]
} -result 446.0942

test figures-6.2 {noise_rms: 1/f is exact, ln(f2/f1)} -body {
    set f {10 100 1e3 1e4 1e5 1e6}
    set s [lmap x $f {expr {sqrt(1e-12 / $x)}}]
    near [noise_rms $f $s 3e2 4e5] [expr {sqrt(1e-12 * log(4e5 / 3e2))}] 1e-12
} -result 1

test figures-6.3 {noise_rms: a zero density is taken linear in log f} -body {
    # p = 0 at 1 kHz rising to 1e-12 at 10 kHz, linear in ln f.
    set exact [expr {1e-12 / log(10) * (1e4 * (log(10) - 1) + 1e3)}]
    near [noise_rms {1e3 1e4} {0 1e-6} 1e3 1e4] [expr {sqrt($exact)}] 1e-12
} -result 1

test figures-6.4 {noise_rms: a band outside the spectrum} -body {
    noise_rms {1e3 1e4 1e5} {1e-6 1e-6 1e-6} 1e2 1e5
} -returnCodes error -match glob -result {noise band*lies outside the spectrum*}

test figures-6.5 {dynamic_range} -body {
    format %.4f [dynamic_range 20e-3 1.0 [expr {20e-3 / sqrt(2) / 100}]]
} -result 40.0000

test figures-6.6 {gain_at: a swept point, or log-log between two} -body {
    list [gain_at {1e2 1e3 1e4} {{2 0} {0 1} {0.5 0}} 1e3] \
         [format %.6f [gain_at {1e2 1e3} {{1 0} {0.01 0}} [expr {sqrt(1e5)}]]]
} -result {1.0 0.100000}

test figures-6.7 {gain_at: outside the sweep} -body {
    gain_at {1e2 1e3} {{1 0} {1 0}} 2e3
} -returnCodes error -match glob -result {*lies outside the sweep*}

# ---- corner_freq, cm_window, vcm_load ------------------------------------------------------

test figures-6.8 {corner_freq: the -3 dB point of a Butterworth on 20 points a decade, within 2e-4} -body {
    set f {}
    for {set k 0} {$k <= 60} {incr k} {lappend f [expr {1e3 * 10.0 ** ($k / 20.0)}]}
    set q [expr {1 / sqrt(2.0)}]
    lmap fc {100e3 83.3e3 117e3} {
        near [corner_freq $f [lmap x $f {db [cabs [lp2 $x 0.9 [f0_of $fc $q] $q]]}] 3.0103] $fc 2e-4
    }
} -result {1 1 1}

test figures-6.9 {corner_freq: two points or shape line, a straight line; never falling is an error} -body {
    list [near [corner_freq {1e3 1e4} {0 -6} 3] [expr {sqrt(1e7)}] 1e-12] \
         [near [corner_freq {1e3 1e4 1e5} {0 -6 -30} 3 line] [expr {sqrt(1e7)}] 1e-12] \
         [expr {[corner_freq {1e3 1e4 1e5} {0 -6 -30} 3] > sqrt(1e7)}] \
         [error_of {corner_freq {1e3 1e4 1e5} {0 -1 -2} 3}]
} -match glob -result {1 1 1 {the gain never falls 3 dB below 0 dB*}}

test figures-6.10 {cm_window: linear between the last run within the limits and the first beyond} -body {
    # down: fc -3 % at -0.2 V (deviation 1.5), 0 at -0.1: -0.1667; up: H0 -0.1 dB at +0.1
    # (0.5), -0.3 dB at +0.2 (1.5): +0.15; the runs in any order
    set w [cm_window {0.1 0 -0.1 0.2 -0.2} {-0.1 0 0 -0.3 0} {100e3 100e3 100e3 100e3 97e3}]
    list [near [dict get $w down] [expr {0.1 + 0.1 / 1.5}] 1e-12] [near [dict get $w up] 0.15 1e-12] \
         [near [dict get $w window] 0.15 1e-12] [dict get $w down_open] [dict get $w up_open]
} -result {1 1 1 0 0}

test figures-6.11 {cm_window: a side within the limits to the sweep's end is open, a lower bound} -body {
    set w [cm_window {0 -0.1 -0.2 0.1} {0 0.05 0.1 -0.19} {100e3 101e3 101.9e3 99e3}]
    list [dict get $w down] [dict get $w down_open] [near [dict get $w up] 0.1 1e-12] \
         [dict get $w up_open] [dict get $w window]
} -result {0.2 1 1 1 0.1}

test figures-6.12 {cm_window: no run at VCM, or none on a side, is an error} -body {
    list [error_of {cm_window {-0.1 0.1} {0 0} {1e5 1e5}}] [error_of {cm_window {0 0.1} {0 0} {1e5 1e5}}] \
         [error_of {cm_window {0 0.1} {0} {1e5 1e5}}]
} -result {{cm_window: no run at offset 0 (VCM itself)} {cm_window: no run below VCM} {cm_window: 2 offsets, 1 H0 and 2 fc}}

test figures-6.13 {vcm_load: slope at zero, and the current that moves the node by dv each way} -body {
    # 1 Mohm up to 3 nA drawn, then 2 Mohm; 1 Mohm pushed in: 2.5 mV at 2.5 nA pushed, 2.75 nA drawn
    set i {-5e-9 -4e-9 -3e-9 -2e-9 -1e-9 0 1e-9 2e-9 3e-9}
    set v [lmap x $i {expr {$x >= -3e-9 ? 0.4 + 1e6 * $x : 0.4 - 3e-3 + 2e6 * ($x + 3e-9)}}]
    set l [vcm_load $i $v 2.5e-3]
    list [near [dict get $l rout] 1e6 1e-9] [near [dict get $l load_source] 2.5e-9 1e-9] \
         [near [dict get $l load_sink] 2.5e-9 1e-9] [near [dict get $l load] 2.5e-9 1e-9] \
         [near [dict get [vcm_load $i $v 4e-3] load_sink] 3.5e-9 1e-9]
} -result {1 1 1 1 1}

test figures-6.14 {vcm_load: a sweep off zero; a side that never moves dv is open} -body {
    set i {-3e-9 -1e-9 1e-9 3e-9}
    set v [lmap x $i {expr {0.4 + 1e6 * $x}}]
    set l [vcm_load $i $v 2e-3]
    list [near [dict get $l rout] 1e6 1e-9] [near [dict get $l load] 2e-9 1e-9] \
         [dict get [vcm_load $i $v 5e-3] sink_open] [near [dict get [vcm_load $i $v 5e-3] load] 3e-9 1e-9] \
         [error_of {vcm_load {1e-9 2e-9 3e-9} {0 0 0} 1e-3}]
} -result {1 1 1 1 {vcm_load: the sweep 1e-9 to 3e-9 A does not pass through 0}}

# Loop gains T0/prod(1 + j f/p) on a sweep of 20 points a decade, 1 Hz to 1 GHz.
proc sweep {} {
    set f {}
    for {set k 0} {$k <= 180} {incr k} {
        lappend f [expr {10.0 ** ($k / 20.0)}]
    }
    return $f
}
proc loop {f t0 poles {sign 1}} {
    return [lmap x $f {
        set z [list [expr {$sign * $t0}] 0.0]
        foreach p $poles {
            set z [cdiv $z [list 1.0 [expr {$x / $p}]]]
        }
        set z
    }]
}
set F [sweep]

test figures-7.1 {phase_margin of a two-pole loop} -body {
    set pm [dict get [phase_margin $F [loop $F 1000 {1e3 1e6}]] pm]
    expr {abs($pm - [pm_analytic 1000 {1e3 1e6}]) < 0.05}
} -result 1

test figures-7.2 {phase_margin: phase unwrapped past -180 gives a negative margin} -body {
    set pm [dict get [phase_margin $F [loop $F 1e4 {1e3 1e4 1e5}]] pm]
    list [expr {$pm < 0}] [expr {abs($pm - [pm_analytic 1e4 {1e3 1e4 1e5}]) < 0.1}]
} -result {1 1}

test figures-7.3 {phase_margin: positive feedback is -180} -body {
    dict get [phase_margin $F [loop $F 1000 {1e3 1e6} -1]] pm
} -result -180.0

test figures-7.4 {phase_margin: |T(0)| <= 1 is -180} -body {
    dict get [phase_margin $F [loop $F 1.0 {1e3}]] pm
} -result -180.0

test figures-7.5 {phase_margin: no crossing in the sweep is an error} -body {
    phase_margin $F [loop $F 1e4 {1e6}]
} -returnCodes error -match glob -result {|T| stays above 1 up to 1e+09 Hz*undecided}

test figures-8.1 {tempco: box method} -body {
    format %.4f [tempco {99e3 100e3 100.5e3} 70]
} -result 214.6435

test figures-8.2 {tempco: a non-positive mean} -body {
    tempco {0 0 0} 70
} -returnCodes error -match glob -result {the mean of the values is 0.0*}

test cli-1.1 {number: plain and SPICE suffixes} -body {
    lmap x {20e3 20k 50u 1.2meg -3m .5 1e-3F} {format %.6g [number $x]}
} -result {20000 20000 5e-05 1.2e+06 -0.003 0.5 1e-18}

test cli-1.2 {number: not a number} -body {
    number 12abc tones
} -returnCodes error -result {tones '12abc' is not a number}

test cli-1.3 {numbers: a comma list} -body {
    numbers 20e3,60k
} -result {20000.0 60000.0}

test cli-2.1 {parse_args: defaults and given keys} -body {
    parse_args {raw=a.raw window=40e-6} {raw} {window 50e-6 settle 10e-6}
} -result {window 40e-6 settle 10e-6 raw a.raw}

test cli-2.2 {parse_args: an unknown key} -body {
    parse_args {raw=a windw=1} {raw} {window 1}
} -returnCodes error -match glob -result {unknown key 'windw'*}

test cli-2.3 {parse_args: a missing key} -body {
    parse_args {} {raw} {}
} -returnCodes error -result {missing key raw}

test cli-2.4 {parse_args: not key=value, a key twice} -body {
    list [error_of {parse_args {raw} {raw} {}}] [error_of {parse_args {raw=a raw=b} {raw} {}}]
} -result {{argument 'raw' is not key=value} {key 'raw' given twice}}

test cli-3.1 {freq_label} -body {
    lmap f {20e3 12.5e3 2e6 1e3 500} {freq_label $f}
} -result {20k 12p5k 2meg 1k 500}

test cli-3.2 {figure: NaN and infinity are refused} -body {
    set ::tunella::meas::figures {}
    list [error_of {figure a NaN}] [error_of {figure b Inf}] [error_of {figure c 1.0}] \
         [error_of {figure c 2.0}]
} -result {{figure a is 'NaN': not a finite number} {figure b is 'Inf': not a finite number} {} {figure c measured twice}}

# ---- supply_total --------------------------------------------------------------------------

test figures-9.1 {supply_total: the sum of the three parts} -body {
    format %.5f [supply_total 4.49124 0.5241 0.0114 34.534 34.513]
} -result 5.02674

test figures-9.2 {supply_total: a part that is not a current drawn, or not a number} -body {
    list [error_of {supply_total 4.49 0.0 0.01 34.5 34.5}] \
         [error_of {supply_total 4.49 0.52 -0.001 34.5 34.5}] \
         [error_of {supply_total 4.49 nan 0.01 34.5 34.5}]
} -result {{the logic part, 0.0, is not a current drawn from the supply} {the clock_pin part, -0.001, is not a current drawn from the supply} {the logic figure 'nan' is not a finite number}}

test figures-9.4 {supply_total: a stopped clock input, zero within 1 pA of either sign} -body {
    list [format %.6f [supply_total 4.4391 0.00877 -9e-10 18.534 18.513]] \
         [format %.6f [supply_total 4.4391 0.00877 0.0 18.534 18.513]] \
         [error_of {supply_total 4.4391 0.00877 -2e-6 18.534 18.513}]
} -result {4.447870 4.447870 {the clock_pin part, -2e-6, is not a current drawn from the supply}}

test figures-9.3 {supply_total: READY a clock period apart in the two runs} -body {
    list [error_of {supply_total 4.49 0.52 0.01 34.534 34.013}] \
         [format %.2f [supply_total 4.49 0.52 0.01 34.534 34.434]]
} -result {{READY rises at 34.013 us in the logic's run against 34.534 us in the macro's: the logic's stand-in inputs do not wake it as the macro does} 5.02}

cleanupTests
