# im3.tcl: third-order intermodulation of the filter's output in a transient (the model's
# long records, model/records.tcl).
#
#   tclsh meas/im3.tcl raw=FILE inp=VEC inn=VEC outp=VEC outn=VEC ready=VEC
#       [f1=40e3] [f2=50e3] [window=1e-3] [settle=10e-6] [dt=20e-9] [ready_min=0.5]
#       [plot=NAME|INDEX]
#
# The window is the last `window` seconds of the record, with the READY rule of
# corner.tcl (READY + settle <= its start, READY high throughout); it must hold a whole
# number of periods of both tones and of their products. The differential output is
# resampled uniformly (a point every dt or less) and single-bin DFTs give the tones h1, h2
# and the products at 2 f1 - f2 and 2 f2 - f1, peak amplitudes.
#
# Prints: im3_dbc = 20 log10(mean(h1, h2) / the larger product), h1_mv, h2_mv, lo_uv and
# hi_uv (the products at 2 f1 - f2 and 2 f2 - f1, uV), vin_mv (the peak differential input
# at f1, mV).

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require tunella::meas
source [file join [file dirname [file normalize [info script]]] lib model.tcl]
namespace path ::tunella::meas

main [info script] {
    set arg [parse_args $argv {raw inp inn outp outn ready} {
        f1 40e3 f2 50e3 window 1e-3 settle 10e-6 dt 20e-9 ready_min 0.5 plot ""}]
    foreach key {f1 f2 window settle dt ready_min} {
        set $key [number [dict get $arg $key] $key]
    }
    set names [lmap key {inp inn outp outn ready} {dict get $arg $key}]
    lassign [transient [dict get $arg raw] $names [dict get $arg plot]] plot t
    lassign [ready_window $t [vector $plot [dict get $arg ready]] $window $settle $ready_min] \
        t0 t1 tready
    set n [grid_points $window $dt]
    set step [expr {$window / $n}]
    foreach key {inp inn outp outn} {
        set u($key) [resample $t [vector $plot [dict get $arg $key]] $t0 $t1 $n]
    }
    set out [im3 [vsub $u(outp) $u(outn)] $step $f1 $f2]
    set vin [cabs [dft1 [vsub $u(inp) $u(inn)] $step $f1]]
    figure im3_dbc [dict get $out im3_dbc] %.5g
    figure h1_mv [expr {1e3 * [dict get $out h1]}] %.5g
    figure h2_mv [expr {1e3 * [dict get $out h2]}] %.5g
    figure lo_uv [expr {1e6 * [dict get $out lo]}] %.5g
    figure hi_uv [expr {1e6 * [dict get $out hi]}] %.5g
    figure vin_mv [expr {1e3 * $vin}] %.5g
}
