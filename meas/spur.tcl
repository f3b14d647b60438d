# spur.tcl: clock spur at the filter's differential output, with zero input.
#
#   tclsh meas/spur.tcl raw=FILE outp=VEC outn=VEC ready=VEC [rst=VEC] [clock=2e6]
#       [harmonics=4] [ref=20e-3] [window=50e-6] [settle=10e-6] [dt=1e-9]
#       [ready_min=0.5] [plot=NAME|INDEX]
#
# The window is the last `window` seconds of the record, with the READY rule of
# corner.tcl. The differential output outp - outn is resampled uniformly (a point every
# dt or less, a whole number per clock period) and single-bin DFTs at k*clock,
# k = 1 .. harmonics, give the tone amplitudes; the window must hold a whole number of
# clock periods. The common mode cancels in the difference.
#
# Prints: spur_dbc = 20*log10(ref / the largest peak amplitude), spur_uv (that
# amplitude in uV) and spur_harmonic (its k). With rst, also the integrators' release
# step as wakeup.tcl takes it (RST's first fall in the record): reset_step_mv
# (differential) and reset_step_cm_mv (common mode), in magnitude; with zero input and
# matched halves the first is numerically zero, so the bench runs mismatch samples.

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require tunella::meas
namespace path ::tunella::meas

main [info script] {
    set arg [parse_args $argv {raw outp outn ready} {
        rst "" clock 2e6 harmonics 4 ref 20e-3 window 50e-6 settle 10e-6 dt 1e-9 ready_min 0.5
        plot ""}]
    foreach key {clock ref window settle dt ready_min} {
        set $key [number [dict get $arg $key] $key]
    }
    set harmonics [dict get $arg harmonics]
    if {![string is entier -strict $harmonics] || $harmonics < 1} {
        error "harmonics must be a positive integer, not $harmonics"
    }
    set names [lmap key {outp outn ready} {dict get $arg $key}]
    set rst [dict get $arg rst]
    if {$rst ne ""} {
        lappend names $rst
    }
    lassign [transient [dict get $arg raw] $names [dict get $arg plot]] plot t
    lassign [ready_window $t [vector $plot [dict get $arg ready]] $window $settle $ready_min] \
        t0 t1 tready
    set n [grid_points $window $dt $clock]
    set step [expr {$window / $n}]
    set out [vsub [resample $t [vector $plot [dict get $arg outp]] $t0 $t1 $n] \
                  [resample $t [vector $plot [dict get $arg outn]] $t0 $t1 $n]]
    set found [spur $out $step $clock $harmonics]
    set amp [dict get $found amp]
    if {!($amp > 0)} {
        error "no output at any clock harmonic: the spur is exactly zero"
    }
    figure spur_dbc [db [expr {$ref / $amp}]] %.5g
    figure spur_uv [expr {1e6 * $amp}] %.5g
    figure spur_harmonic [dict get $found k] %d
    if {$rst ne ""} {
        lassign [release_step $t [vector $plot $rst] [vector $plot [dict get $arg outp]] \
                     [vector $plot [dict get $arg outn]] [lindex $t 0] $ready_min] diff cm
        figure reset_step_mv [expr {1e3 * abs($diff)}] %.5g
        figure reset_step_cm_mv [expr {1e3 * abs($cm)}] %.5g
    }
}
