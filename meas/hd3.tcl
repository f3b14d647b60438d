# hd3.tcl: third-harmonic distortion of the filter's output in a transient.
#
#   tclsh meas/hd3.tcl raw=FILE inp=VEC inn=VEC outp=VEC outn=VEC ready=VEC
#       [f1=20e3] [window=50e-6] [settle=10e-6] [clock=2e6] [dt=5e-9] [ready_min=0.5]
#       [plot=NAME|INDEX]
#
# The window is the last `window` seconds of the record, with the READY rule of
# corner.tcl (READY + settle <= its start, READY high throughout). The differential
# output outp - outn is resampled uniformly and single-bin DFTs at f1 and 3*f1 (the
# window must hold a whole number of periods of f1) give H1 and H3, peak amplitudes.
#
# Prints: hd3_dbc = 20*log10(H1/H3), h1_mv (H1 in mV), h3_uv (H3 in uV), and vin_mv,
# the peak differential input inp - inn at f1 in mV.

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require tunella::meas
namespace path ::tunella::meas

main [info script] {
    set arg [parse_args $argv {raw inp inn outp outn ready} {
        f1 20e3 window 50e-6 settle 10e-6 clock 2e6 dt 5e-9 ready_min 0.5 plot ""}]
    foreach key {f1 window settle clock dt ready_min} {
        set $key [number [dict get $arg $key] $key]
    }
    set names [lmap key {inp inn outp outn ready} {dict get $arg $key}]
    lassign [transient [dict get $arg raw] $names [dict get $arg plot]] plot t
    lassign [ready_window $t [vector $plot [dict get $arg ready]] $window $settle $ready_min] \
        t0 t1 tready
    set n [grid_points $window $dt $clock]
    set step [expr {$window / $n}]
    foreach key {inp inn outp outn} {
        set u($key) [resample $t [vector $plot [dict get $arg $key]] $t0 $t1 $n]
    }
    set out [hd3 [vsub $u(outp) $u(outn)] $step $f1]
    set vin [cabs [dft1 [vsub $u(inp) $u(inn)] $step $f1]]
    figure hd3_dbc [dict get $out hd3_dbc] %.5g
    figure h1_mv [expr {1e3 * [dict get $out h1]}] %.5g
    figure h3_uv [expr {1e6 * [dict get $out h3]}] %.5g
    figure vin_mv [expr {1e3 * $vin}] %.5g
}
