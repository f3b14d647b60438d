# corner.tcl: corner frequency of the filter from tone gains in a transient.
#
#   tclsh meas/corner.tcl raw=FILE inp=VEC inn=VEC outp=VEC outn=VEC ready=VEC
#       [tones=20e3,60e3,100e3,140e3] [window=50e-6] [settle=10e-6] [tail=VEC]
#       [clock=2e6] [dt=5e-9] [ready_min=0.5] [plot=NAME|INDEX]
#
# The window is the last `window` seconds of the record. READY rises at the first
# crossing of half its final level; the run fails unless READY + settle <= the window's
# start and READY stays high in it. Input inp - inn and output outp - outn are resampled
# uniformly (a point every dt or less, a whole number per clock period) and a single-bin
# DFT at each tone gives the complex gain out/in; the window must hold a whole number of
# periods of every tone. A second-order low-pass H0*w0^2/(s^2 + s*w0/Q + w0^2) is fitted
# to the gains (least squares on 1/H, which is linear in its coefficients); fc is the
# fit's exact -3 dB frequency, valid for any corner and Q, between the tones or not.
#
# Prints: fc_hz, f0_hz, q, h0, fit_err_pct (largest |H_fit/H - 1| over the tones),
# gain_db_<tone> and phase_deg_<tone> for each tone (e.g. gain_db_20k), and with tail=
# that current's ripple at the clock over its mean, x100: tail_ripple_pct (peak to peak
# of the clock tone, 2 |I(f_clock)|), tail_ripple_2f_pct (the same at twice the clock)
# and tail_pp_pct (the raw peak to peak in the window, switching spikes included).

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require tunella::meas
namespace path ::tunella::meas

main [info script] {
    set arg [parse_args $argv {raw inp inn outp outn ready} {
        tones 20e3,60e3,100e3,140e3 window 50e-6 settle 10e-6 tail "" clock 2e6
        dt 5e-9 ready_min 0.5 plot ""}]
    set tones [numbers [dict get $arg tones] tones]
    foreach key {window settle clock dt ready_min} {
        set $key [number [dict get $arg $key] $key]
    }
    set names [lmap key {inp inn outp outn ready} {dict get $arg $key}]
    if {[dict get $arg tail] ne ""} {
        lappend names [dict get $arg tail]
    }
    lassign [transient [dict get $arg raw] $names [dict get $arg plot]] plot t
    lassign [ready_window $t [vector $plot [dict get $arg ready]] $window $settle $ready_min] \
        t0 t1 tready
    note "READY at [format %.4g [expr {$tready * 1e6}]] us; window [format %.4g [expr {$t0 * 1e6}]]\
            to [format %.4g [expr {$t1 * 1e6}]] us"

    set n [grid_points $window $dt $clock]
    set step [expr {$window / $n}]
    foreach key {inp inn outp outn} {
        set u($key) [resample $t [vector $plot [dict get $arg $key]] $t0 $t1 $n]
    }
    set gains [tone_gains [vsub $u(inp) $u(inn)] [vsub $u(outp) $u(outn)] $step $tones]
    set fit [fit_lp2 $tones $gains]

    figure fc_hz [dict get $fit fc]
    figure f0_hz [dict get $fit f0]
    figure q [dict get $fit q] %.5g
    figure h0 [dict get $fit h0] %.5g
    figure fit_err_pct [expr {100.0 * [dict get $fit err]}] %.4g
    foreach f $tones g $gains {
        set label [freq_label $f]
        figure gain_db_$label [db [cabs $g]] %.5g
        figure phase_deg_$label [expr {[carg $g] * 180.0 / acos(-1.0)}] %.5g
    }
    if {[dict get $arg tail] ne ""} {
        set i [vector $plot [dict get $arg tail]]
        lassign [window_range $t $i $t0 $t1] lo hi
        set mean [window_mean $t $i $t0 $t1]
        if {$mean == 0} {
            error "the tail current's mean over the window is zero"
        }
        # ripple at the clock: twice the amplitude of the clock tone and of its second
        # harmonic (the two Cs halves transfer charge twice a period), over the mean
        set ui [resample $t $i $t0 $t1 $n]
        set a1 [lindex [dft_tone $ui $step $clock] 0]
        set a2 [lindex [dft_tone $ui $step [expr {2.0 * $clock}]] 0]
        figure tail_ripple_pct [expr {200.0 * $a1 / abs($mean)}] %.4g
        figure tail_ripple_2f_pct [expr {200.0 * $a2 / abs($mean)}] %.4g
        figure tail_pp_pct [expr {100.0 * ($hi - $lo) / abs($mean)}] %.4g
    }
}
