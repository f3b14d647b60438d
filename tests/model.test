# Tests of the model bench's measurements: the procs of meas/lib/model.tcl and
# meas/lib/runs.tcl on values computed here, and the scripts meas/itail.tcl and
# meas/gmcell.tcl on the cases of tests/cases/make_model_cases.tcl (figures, exit codes,
# and their failures: one error line, exit 1, no figure).

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root meas lib model.tcl]
source [file join $::root meas lib runs.tcl]

set pi [expr {acos(-1.0)}]
set core_args {tail=i(vt1) vcm=vcm vtail=v(tail1)}
proc gm_args {{noise model_gm_noise.raw} {dc model_gm_dc.raw} {acin model_gm_acin.raw}} {
    return [list dc=[case $dc] go=[case model_gm_go.raw] acin=[case $acin] \
                acout=[case model_gm_acout.raw] noise=[case $noise] itail=0.28e-6 temp=27]
}

# ---- procs ----------------------------------------------------------------------------

test model-1.1 {thermal_voltage and slope_factor} -body {
    set ut [thermal_voltage 27]
    list [near $ut 0.02586495 1e-6] [near [slope_factor 0.28e-6 [expr {0.28e-6 / (2 * 1.44 * $ut)}] 27] 1.44 1e-12] \
         [near [thermal_voltage 0] [expr {$ut * 273.15 / 300.15}] 1e-12]
} -result {1 1 1}

test model-1.2 {slope_factor needs a positive gm and tail} -body {
    list [error_of {slope_factor 0.28e-6 0 27}] [error_of {thermal_voltage -300}]
} -match glob -result {{slope_factor: the tail current * must be positive} {temperature -300 C is below absolute zero}}

test model-2.1 {poly_slope: exact for a polynomial of its degree, off-centre too} -body {
    set x [lmap k [lsearch -all [lrepeat 41 0] 0] {expr {($k - 20) * 1e-3}}]
    set y [lmap v $x {expr {2e-9 + 3e-6 * $v - 4e-4 * $v * $v + 5e-3 * $v ** 3}}]
    list [near [poly_slope $x $y 0.0 10e-3 3] 3e-6 1e-9] \
         [near [poly_slope $x $y 5e-3 10e-3 3] [expr {3e-6 - 8e-4 * 5e-3 + 15e-3 * 25e-6}] 1e-9]
} -result {1 1}

test model-2.2 {poly_slope: the slope of tanh at zero within 2e-5 from +-10 mV of a 1 mV sweep} -body {
    set x [lmap k [lsearch -all [lrepeat 401 0] 0] {expr {($k - 200) * 1e-3}}]
    set y [lmap v $x {expr {0.28e-6 * tanh($v / 0.0745)}}]
    near [poly_slope $x $y 0.0 10e-3 3] [expr {0.28e-6 / 0.0745}] 2e-5
} -result 1

test model-2.3 {poly_slope: too few points, or all on one side} -body {
    list [error_of {poly_slope {-1 0 1} {1 2 3} 0 1 3}] [error_of {poly_slope {0 1 2 3 4 5} {0 1 2 3 4 5} 0 5 1}] \
         [error_of {poly_slope {0 1} {0 1 2} 0 1 1}]
} -match glob -result {{poly_slope: 3 points within 1 of 0 (1 below, 1 above); a degree-3 fit needs 5, on both sides} {poly_slope: 6 points * (0 below, 5 above)*} {poly_slope: 2 abscissae and 3 values}}

test model-3.1 {tanh_error: zero for the model's own curve, the largest departure otherwise} -body {
    set ut [thermal_voltage 27]
    set vd {-0.1 -0.05 0 0.05 0.1}
    set id [lmap v $vd {expr {0.28e-6 * tanh($v / (2 * 1.44 * $ut))}}]
    set bent [lreplace $id 3 3 [expr {[lindex $id 3] + 0.014e-6}]]
    list [expr {[tanh_error $vd $id 0.28e-6 1.44 $ut 0.1] < 1e-15}] \
         [near [tanh_error $vd $bent 0.28e-6 1.44 $ut 0.075] 0.05 1e-9] \
         [error_of {tanh_error {0.2} {0} 1e-6 1.4 0.025 0.1}]
} -result {1 1 {tanh_error: no swept point within 0.1 V}}

test model-4.1 {admittance: conductance and capacitance} -body {
    set w [expr {2 * $pi * 1e5}]
    lassign [admittance 1e5 [list 1e-9 [expr {$w * 100e-15}]] {0.5 0}] g c
    list [near $g 2e-9 1e-12] [near $c 200e-15 1e-12] [error_of {admittance 0 {1 0} {1 0}}]
} -result {1 1 {admittance: frequency 0 Hz is not positive}}

test model-5.1 {fit_flicker: white density and corner, exactly} -body {
    set f [lmap k {0 1 2 3 4 5 6 7 8} {expr {1e3 * 10.0 ** ($k / 4.0)}}]
    set s [lmap x $f {expr {sqrt(3e-25 * (1 + 2500.0 / $x))}}]
    lassign [fit_flicker $f $s 1e3 1e5] white corner
    list [near $white 3e-25 1e-9] [near $corner 2500 1e-9]
} -result {1 1}

test model-5.2 {fit_flicker: the band limits the points; too few is an error} -body {
    set f {100 1e3 1e4 1e5 1e6}
    set s [lmap x $f {expr {$x < 500 ? 1.0 : 1e-12}}]
    list [near [lindex [fit_flicker $f $s 1e3 1e6] 0] 1e-24 1e-9] [error_of {fit_flicker $f $s 1e3 1e4}]
} -result {1 {fit_flicker: 2 swept points in 1000 to 10000 Hz; at least 3 are needed}}

test model-5.3 {fit_flicker: a density that is not positive} -body {
    error_of {fit_flicker {1e3 1e4 1e5} {1e-12 0 1e-12} 1e3 1e5}
} -result {fit_flicker: density 0 at 1e+04 Hz is not positive}

test model-6.1 {fc_error_pct: magnitude, either side} -body {
    list [near [fc_error_pct 97e3 100e3] 3.0 1e-12] [near [fc_error_pct 103e3 100e3] 3.0 1e-12] \
         [error_of {fc_error_pct 0 100e3}]
} -result {1 1 {fc_error_pct: the corners (0, 100000 Hz) must be positive}}

test model-7.1 {settled_mean: mean of the last span, its drift} -body {
    set t [lmap k [lsearch -all [lrepeat 201 0] 0] {expr {$k * 0.1e-6}}]
    set y [lmap x $t {expr {1.0 + 100.0 * $x}}]
    lassign [settled_mean $t $y 5e-6 2e-3] mean drift
    list [near $mean 1.00175 1e-12] [near $drift [expr {5e-4 / 1.00175}] 1e-9]
} -result {1 1}

test model-7.2 {settled_mean: not settled, too short, zero} -body {
    set t {0 1e-6 2e-6 3e-6 4e-6}
    list [error_of {settled_mean $t {0 1 2 3 4} 2e-6 0.01}] [error_of {settled_mean $t {0 1 2 3 4} 3e-6 0.5}] \
         [error_of {settled_mean $t {0 0 0 0 0} 1e-6 0.5}]
} -match glob -result {{not settled: the mean over the last 2e-06 s moved 66.7 % from the span before (at most 1 %)} {*two spans of 3e-06 s*} {the mean over the last 1e-06 s is zero}}

test model-8.1 {im3: tones and third-order products of a known output} -body {
    set dt 1e-6
    set y [lmap k [lsearch -all [lrepeat 1000 0] 0] {
        set x [expr {$k * $dt}]
        expr {2e-3 * cos(2 * $pi * 40e3 * $x) + 1e-3 * cos(2 * $pi * 50e3 * $x + 1)
              + 3e-6 * cos(2 * $pi * 30e3 * $x) + 1.5e-5 * sin(2 * $pi * 60e3 * $x)}
    }]
    set r [im3 $y $dt 40e3 50e3]
    list [near [dict get $r h1] 2e-3 1e-9] [near [dict get $r h2] 1e-3 1e-9] [near [dict get $r lo] 3e-6 1e-9] \
         [near [dict get $r hi] 1.5e-5 1e-9] [near [dict get $r im3_dbc] [expr {20 * log10(1.5e-3 / 1.5e-5)}] 1e-9]
} -result {1 1 1 1 1}

test model-8.2 {im3: tones in the wrong order, or products below zero frequency} -body {
    list [error_of {im3 {0 1 0 1} 1e-6 50e3 40e3}] [error_of {im3 {0 1 0 1} 1e-6 10e3 30e3}]
} -match glob -result {{im3: tones * must rise*} {im3: tones * must rise*}}

test model-9.1 {fft: against the direct sum, and back again} -body {
    set y [lmap k [lsearch -all [lrepeat 32 0] 0] {expr {sin(0.7 * $k) + 0.3 * $k - 0.01 * $k * $k}}]
    lassign [fft $y [lrepeat 32 0.0]] re im
    set worst 0.0
    foreach k {0 1 5 16 31} {
        set sr 0.0
        set si 0.0
        set m 0
        foreach v $y {
            set sr [expr {$sr + $v * cos(2 * $pi * $k * $m / 32)}]
            set si [expr {$si - $v * sin(2 * $pi * $k * $m / 32)}]
            incr m
        }
        set worst [expr {max($worst, hypot([lindex $re $k] - $sr, [lindex $im $k] - $si))}]
    }
    lassign [fft $re $im 1] br bi
    set back 0.0
    foreach a $br b $bi v $y {
        set back [expr {max($back, hypot($a / 32 - $v, $b / 32))}]
    }
    list [expr {$worst < 1e-12}] [expr {$back < 1e-12}] [error_of {fft {1 2 3} {0 0 0}}]
} -result {1 1 {fft: 3 real and 3 imaginary parts; N must be a power of two}}

test model-9.2 {psd and band_rms: the rms of coherent tones in the band, each bin its own} -body {
    set n 256
    set dt 1e-6
    set y [lmap k [lsearch -all [lrepeat $n 0] 0] {
        expr {0.5 + 1e-3 * cos(2 * $pi * 3 * $k / $n) + 2e-3 * sin(2 * $pi * 40 * $k / $n) + 4e-3 * cos(2 * $pi * 100 * $k / $n)}
    }]
    lassign [psd $y $dt] f s
    list [llength $f] [near [lindex $f 0] [expr {1.0 / ($n * $dt)}] 1e-12] \
         [near [band_rms $f $s 5e3 200e3] [expr {sqrt(2.5e-6)}] 1e-9] \
         [near [band_rms $f $s 1e3 500e3] [expr {sqrt(10.5e-6)}] 1e-9] [error_of {band_rms $f $s 1 2}]
} -result {127 1 1 1 {band_rms: no bin in 1 to 2 Hz}}

test model-10.1 {shaped_noise: seeded, white and flicker densities as asked} -body {
    set dt 1e-6
    set a [shaped_noise 4096 $dt 1e-24 0 11]
    set b [shaped_noise 4096 $dt 1e-24 0 11]
    set c [shaped_noise 4096 $dt 1e-24 0 12]
    lassign [psd $a $dt] f s
    set white [expr {[tcl::mathop::+ {*}$s] / [llength $s]}]
    # flicker: the density over (1 + corner / f), averaged over the bins below 20 kHz and above
    lassign [psd [shaped_noise 4096 $dt 1e-24 20e3 11] $dt] f s
    set lo {}
    set hi {}
    foreach x $f p $s {
        lappend [expr {$x < 20e3 ? "lo" : "hi"}] [expr {$p / (1e-24 * (1 + 20e3 / $x))}]
    }
    list [expr {$a eq $b}] [expr {$a ne $c}] [near $white 1e-24 0.05] \
         [near [expr {[tcl::mathop::+ {*}$lo] / [llength $lo]}] 1.0 0.3] \
         [near [expr {[tcl::mathop::+ {*}$hi] / [llength $hi]}] 1.0 0.05] [error_of {shaped_noise 16 1e-6 -1 0 1}]
} -match glob -result {1 1 1 1 1 {shaped_noise: white -1*must not be negative}}

test model-11.1 {log_bands: mean power over each band, at its geometric centre} -body {
    set r [log_bands {100 200 300 1000 2000} {4 4 1 9 1} 1]
    list [llength $r] [near [lindex $r 0 0] [expr {10 ** 2.5}] 1e-12] [near [lindex $r 0 1] [expr {sqrt(3.0)}] 1e-12] \
         [near [lindex $r 1 1] [expr {sqrt(5.0)}] 1e-12] [error_of {log_bands {1 2} {1} 1}]
} -result {2 1 1 1 {log_bands: 2 frequencies, 1 densities, 1 bands a decade}}

# ---- runs.tcl ---------------------------------------------------------------------------

test runs-1.1 {flatten_deck: nested includes from their own folders, ROOT, no title or .end} -body {
    flatten_deck [case model_deck_top.sp] /proj
} -result [list {v1 a 0 1} {* generated by tests/cases/make_model_cases.tcl: included deck} \
               {* generated by tests/cases/make_model_cases.tcl: leaf deck} {c1 b 0 1p} {} {r2 a b 1k} {} \
               {r1 a 0 /proj/x} {}]

test runs-1.2 {flatten_deck: a missing file} -body {
    error_of {flatten_deck [case no_such_deck.sp] /proj}
} -match glob -result {flatten_deck: can't read */no_such_deck.sp}

test runs-2.1 {log_errors: the lines that void a run, and none in a clean log} -body {
    set log "Circuit: * x\nNote: Starting dynamic gmin stepping\nError: unknown subckt: x1 a b foo\n\
        doAnalyses: TRAN:  Timestep too small; time = 1e-6\nWarning: vector v(a) is not available\n\
        Error on line 3\nUnable to open input file foo.spice\nno such command: meas2\n\
        Too many parameters for subcircuit type \"gm\"\n simulation(s) aborted\n"
    list [llength [log_errors $log]] [log_errors "Circuit: * x\nNo. of Data Rows : 2021\nNote: ok\n"]
} -result {7 {}}

test runs-1.3 {deck_text: title, header, netlist, parameters, body, .end} -body {
    list [deck_text "t" ".temp 27" "/x/cells.spice" [dict create a 1.5e-7 b 2] {{r1 a 0 1k}}] \
         [deck_text "t" ".temp 27\n" "" {} {}]
} -result [list "* t\n.temp 27\n.include /x/cells.spice\n.param a=1.5e-07\n.param b=2\nr1 a 0 1k\n.end\n" \
               "* t\n.temp 27\n\n.end\n"]

test runs-2.2 {run_ngspice: a clean run gives its log; an error line or a missing deck fails} -body {
    set d [file join [temporaryDirectory] model_runs]
    file mkdir $d
    set f [open [file join $d ok.sp] w]
    puts $f "* ok\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end"
    close $f
    set f [open [file join $d bad.sp] w]
    puts $f "* bad\nv1 a 0 1\nx1 a nosuch\n.control\nop\n.endc\n.end"
    close $f
    set r [list [regexp {v\(a\) = 1} [run_ngspice $d ok.sp]] [string match "ngspice, bad.sp: *; see *bad.log" [error_of {run_ngspice $d bad.sp}]] \
               [string match "ngspice, none.sp: *" [error_of {run_ngspice $d none.sp}]]]
    file delete -force $d
    set r
} -result {1 1 1}

test runs-3.2 {run_measure: a script's figures, or its error} -body {
    list [run_measure $::root itail.tcl {itail_ua} raw=[case model_core.raw] tail=i(vt1) vcm=vcm vtail=tail1] \
         [string match {meas/itail.tcl: error: itail.tcl: *truncated*} \
              [error_of {run_measure $::root itail.tcl {itail_ua} raw=[case trunc_model_core.raw] tail=i(vt1) vcm=vcm vtail=tail1}]] \
         [error_of {run_measure $::root itail.tcl {nosuch} raw=[case model_core.raw] tail=i(vt1) vcm=vcm vtail=tail1}]
} -result {{itail_ua 0.28} 1 {meas/itail.tcl: no figure nosuch in the output}}

test runs-4.1 {summary_figure: a figure of signoff sim's summary line} -body {
    set t "hd3 tt: hd3_dbc=48.017, h1_mv=19.955, h3_uv=79.291, vin_mv=20\nrow hd3, met on the schematic"
    list [summary_figure $t hd3_dbc] [summary_figure $t vin_mv] [error_of {summary_figure $t h3}] \
         [summary_figure "model tt: fc_model_hz=1.0006e+05, q=0.7" fc_model_hz] \
         [error_of {summary_figure "noise tt: dr_db=none, vn_uvrms=87.8" dr_db}]
} -result {48.017 20 {signoff sim printed no figure h3} 1.0006e+05 {signoff sim printed no figure dr_db}}

test runs-3.1 {read_figures: each name once, as a finite number} -body {
    set text "note: READY at 5 us\nfc_hz = 99222.4\nq = 0.7065\nfc_hz_x = 1\n"
    list [read_figures $text {fc_hz q}] [error_of {read_figures $text {h0}}] \
         [error_of {read_figures "a = 1\na = 2\n" a}] [error_of {read_figures "a = nan\n" a}] \
         [error_of {read_figures "a = 1e999\n" a}]
} -result {{fc_hz 99222.4 q 0.7065} {no figure h0 in the output} {figure a printed 2 times} {figure a is 'nan': not a finite number} {figure a is '1e999': not a finite number}}

test runs-4.1 {missing_cells: cells called and defined nowhere, once each, sorted} -body {
    set netlist ".subckt seq_wake VDD VSS\nX_1_ a b VDD VSS sg13g2_inv_1\nX_2_ c d VDD VSS sg13g2_buf_2\nX_3_ e f VDD VSS sg13g2_inv_1\nXFILL VDD VSS sg13g2_fill_2\nxc1 a b cap_cmim w=1u l=1u\n.ends seq_wake\n"
    list [missing_cells $netlist ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n"] \
         [missing_cells $netlist ".SUBCKT SG13G2_BUF_2 X A VDD VSS\n.subckt sg13g2_fill_2 VDD VSS\n.subckt sg13g2_inv_1 Y A VDD VSS\n"]
} -result {{sg13g2_buf_2 sg13g2_fill_2} {}}

test runs-4.2 {icarus_local: the vvp path made local, and a link to build/seq_wake.vvp} -body {
    set d [file join [temporaryDirectory] icarus_local]
    file delete -force $d
    file mkdir [file join $d run] [file join $d proj build]
    close [open [file join $d proj build seq_wake.vvp] w]
    set text "a1 x y m\n.model m d_cosim (simulation=\"ivlng\" sim_args=\[\"$d/proj/build/seq_wake.vvp\"\] delay=20n)\n"
    set out [icarus_local $text [file join $d run] [file join $d proj]]
    set r [list [string match {*sim_args=\["./seq_wake.vvp"\]*} $out] \
               [expr {[file readlink [file join $d run seq_wake.vvp]] eq [file join $d proj build seq_wake.vvp]}]]
    # a second call replaces the link
    icarus_local $text [file join $d run] [file join $d proj]
    lappend r [file exists [file join $d run seq_wake.vvp]]
    file delete -force $d
    set r
} -result {1 1 1}

test runs-4.3 {require_env: one error line and exit 1 when a variable is missing} -body {
    set script [file join [temporaryDirectory] require_env.tcl]
    set f [open $script w]
    puts $f "lappend auto_path [list [file join $::root meas lib]]"
    puts $f "package require tunella::meas"
    puts $f "source [list [file join $::root meas lib runs.tcl]]"
    puts $f "::tunella::meas::require_env x.tcl {PATH TUNELLA_NO_SUCH_VARIABLE}"
    puts $f "puts reached"
    close $f
    set code [catch {exec [info nameofexecutable] $script} out]
    file delete $script
    list $code $out
} -result {1 {error: x.tcl: TUNELLA_NO_SUCH_VARIABLE is not set (run it through signoff)}}

test runs-4.4 {run_ngspice_side_by_side: two decks at once, their logs in order; a failed one named} -body {
    set d [file join [temporaryDirectory] side_by_side]
    file delete -force $d
    foreach {name value} {a 1 b 2 c 3} {
        file mkdir [file join $d $name]
        set f [open [file join $d $name $name.sp] w]
        puts $f "* $name\nv1 1 0 $value\nr1 1 0 1k\n.control\nop\nlet x_$name = v(1)\nprint x_$name\n.endc\n.end"
        close $f
    }
    set f [open [file join $d c c.sp] w]
    puts $f "* c\n.include no_such_file.sp\nv1 1 0 3\nr1 1 0 1k\n.control\nop\n.endc\n.end"
    close $f
    set texts [run_ngspice_side_by_side [list [list [file join $d a] a.sp] [list [file join $d b] b.sp]]]
    set r [list [read_figures [lindex $texts 0] x_a] [read_figures [lindex $texts 1] x_b]]
    lappend r [string match {ngspice, c.sp: *; see */c/run.log} \
        [error_of {run_ngspice_side_by_side [list [list [file join $d a] a.sp] [list [file join $d c] c.sp]]}]]
    file delete -force $d
    set r
} -result {{x_a 1.000000e+00} {x_b 2.000000e+00} 1}

# ---- itail.tcl ---------------------------------------------------------------------------

test itail-1.1 {the settled tail current, VCM and TAIL} -body {
    set r [run itail.tcl raw=[case model_core.raw] {*}$core_args]
    list [near [fig $r itail_ua] 0.28 1e-5] [near [fig $r vcm_v] 0.46 1e-5] [near [fig $r vtail_v] 0.78 1e-5] \
         [expr {abs([fig $r itail_drift_pct]) < 0.01}]
} -result {1 1 1 1}

test itail-2.1 {fails when the core has not settled} -body {
    failed [run itail.tcl raw=[case model_core_slow.raw] {*}$core_args] {not settled}
} -result {1 0 1}

test itail-2.2 {fails on a truncated raw file} -body {
    failed [run itail.tcl raw=[case trunc_model_core.raw] {*}$core_args] {truncated}
} -result {1 0 1}

test itail-2.3 {fails on a missing vector, and on a record that is no transient} -body {
    list [failed [run itail.tcl raw=[case model_core.raw] tail=i(vt9) vcm=vcm vtail=tail1] {vt9}] \
         [failed [run itail.tcl raw=[case model_gm_noise.raw] {*}$core_args] {^error: itail.tcl}]
} -result {{1 0 1} {1 0 1}}

# ---- gmcell.tcl --------------------------------------------------------------------------

test gmcell-1.1 {n, go, cin, cout and the noise of a known cell} -body {
    set r [run gmcell.tcl {*}[gm_args]]
    list [near [fig $r n] 1.44 5e-5] [near [fig $r gm_us] [expr {0.28 / (2 * 1.44 * [thermal_voltage 27])}] 5e-5] \
         [expr {[fig $r tanh_err_pct] < 0.01}] [near [fig $r go_ns] 3.0 1e-6] [near [fig $r go_ac_ns] 3.2 1e-6] \
         [near [fig $r cin_ff] 120 1e-6] [near [fig $r cout_ff] 200 1e-6] \
         [near [fig $r in_parthz] [expr {sqrt(2e-25) * 1e12}] 1e-6] [near [fig $r fnc_hz] 4000 1e-6] \
         [near [fig $r fp_mhz] 20 1e-5] [near [fig $r gm_phase_deg] [expr {-atan(100e3 / 20e6) * 180 / $pi}] 1e-5]
} -result {1 1 1 1 1 1 1 1 1 1 1}

test gmcell-1.2 {white noise: corner zero} -body {
    set r [run gmcell.tcl {*}[gm_args model_gm_noise_white.raw]]
    list [expr {[fig $r fnc_hz] < 1e-6}] [near [fig $r in_parthz] [expr {sqrt(2e-25) * 1e12}] 1e-6]
} -result {1 1}

test gmcell-2.1 {fails on a density that rises with frequency (no flicker to fit)} -body {
    failed [run gmcell.tcl {*}[gm_args model_gm_noise_rising.raw]] {falls less than white}
} -result {1 0 1}

test gmcell-2.2 {fails on a truncated sweep} -body {
    failed [run gmcell.tcl {*}[gm_args model_gm_noise.raw trunc_model_gm_dc.raw]] {truncated}
} -result {1 0 1}

test gmcell-2.4 {fails when the transconductance leads (no pole to model)} -body {
    failed [run gmcell.tcl {*}[gm_args model_gm_noise.raw model_gm_dc.raw model_gm_acin_lead.raw]] {no lag for a pole}
} -result {1 0 1}

test gmcell-2.3 {fails when a record is of the wrong kind (a DC sweep for the AC point)} -body {
    set args [lreplace [gm_args] 2 2 acin=[case model_gm_dc.raw]]
    failed [run gmcell.tcl {*}$args] {^error: gmcell.tcl}
} -result {1 0 1}

# ---- im3.tcl and spectrum.tcl ---------------------------------------------------------------

test im3-1.1 {IM3 of a known two-tone output} -body {
    set r [run im3.tcl raw=[case model_im3.raw] inp=inp inn=inn outp=outp outn=outn ready=ready window=100e-6]
    list [near [fig $r im3_dbc] 50.0 1e-3] [near [fig $r h1_mv] 4.9 1e-3] [near [fig $r h2_mv] 4.7 1e-3] \
         [near [fig $r lo_uv] 15.179 1e-3] [near [fig $r hi_uv] 10 1e-3] [near [fig $r vin_mv] 5.0 1e-3]
} -result {1 1 1 1 1 1}

test im3-2.1 {fails on a truncated raw file, and on a window that is not coherent} -body {
    list [failed [run im3.tcl raw=[case trunc_model_im3.raw] inp=inp inn=inn outp=outp outn=outn ready=ready window=100e-6] {truncated}] \
         [failed [run im3.tcl raw=[case model_im3.raw] inp=inp inn=inn outp=outp outn=outn ready=ready window=90e-6] {not coherent}]
} -result {{1 0 1} {1 0 1}}

set spec_args {inp=inp inn=inn outp=outp outn=outn ready=ready points=1024 dt=1e-6 settle=10e-6}

test spectrum-1.1 {rms of the bins in the band, DR from the .ac gain, the density file} -body {
    set out [file join [temporaryDirectory] model_psd.txt]
    set r [run spectrum.tcl raw=[case model_spectrum.raw] ac=[case ac.raw] {*}$spec_args psd=$out]
    set chan [open $out r]
    set lines [split [string trim [read $chan]] \n]
    close $chan
    file delete $out
    lassign [lindex $lines 4] f5 d5
    list [near [fig $r vn_uvrms] 1581.14 1e-4] [near [fig $r bin_hz] 976.5625 1e-6] \
         [near [fig $r dr_db] [expr {20 * log10(20e-3 / sqrt(2) * [fig $r h_1k] / 1581.14e-6)}] 1e-4] \
         [llength $lines] [near $f5 4882.81 1e-5] [near $d5 [expr {1e-3 / sqrt(2 * 976.5625)}] 1e-4]
} -result {1 1 1 511 1 1}

test spectrum-2.1 {fails on a truncated record, a window too long, points not a power of two} -body {
    list [failed [run spectrum.tcl raw=[case trunc_model_spectrum.raw] ac=[case ac.raw] {*}$spec_args] {truncated}] \
         [failed [run spectrum.tcl raw=[case model_spectrum.raw] ac=[case ac.raw] {*}[lreplace $spec_args 5 5 points=2048]] {window}] \
         [failed [run spectrum.tcl raw=[case model_spectrum.raw] ac=[case ac.raw] {*}[lreplace $spec_args 5 5 points=1000]] {power of two}]
} -result {{1 0 1} {1 0 1} {1 0 1}}

cleanupTests
