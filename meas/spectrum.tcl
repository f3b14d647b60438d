# spectrum.tcl: output noise spectrum of a transient record and the dynamic range it gives
# (the model's long spectrum, model/records.tcl).
#
#   tclsh meas/spectrum.tcl raw=FILE ac=FILE outp=VEC outn=VEC ready=VEC inp=VEC inn=VEC
#       [points=65536] [dt=0.25e-6] [settle=100e-6] [band=1e3,200e3] [f=1e3] [vin_pk=20e-3]
#       [ready_min=0.5] [psd=FILE] [plot=NAME|INDEX]
#
# The window is the record's last points x dt seconds (points a power of two), with the
# READY rule of corner.tcl. The differential output outp - outn (from the transient plot
# of raw) is resampled at dt and its one-sided power density taken by FFT (mean removed,
# no window); vn is its rms over the band, the sum of its bins there. |H(f)| comes from the
# complex .ac plot of ac (outp, outn, inp, inn there), as meas/noise.tcl takes it, and
# DR = 20 log10((vin_pk / sqrt(2)) |H(f)| / vn). With psd=FILE the density is written to
# FILE, one line "frequency density" (Hz, V/sqrt(Hz)) a bin.
#
# Prints: vn_uvrms, h_<f> (e.g. h_1k), dr_db, bin_hz (the bins' spacing).

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require tunella::meas
source [file join [file dirname [file normalize [info script]]] lib model.tcl]
namespace path ::tunella::meas

main [info script] {
    set arg [parse_args $argv {raw ac outp outn ready inp inn} {
        points 65536 dt 0.25e-6 settle 100e-6 band 1e3,200e3 f 1e3 vin_pk 20e-3
        ready_min 0.5 psd "" plot ""}]
    foreach key {dt settle f vin_pk ready_min} {
        set $key [number [dict get $arg $key] $key]
    }
    set points [dict get $arg points]
    if {![string is entier -strict $points] || $points < 16 || ($points & ($points - 1))} {
        error "points must be a power of two of at least 16, not $points"
    }
    set band [numbers [dict get $arg band] band]
    if {[llength $band] != 2} {
        error "band must be two frequencies f1,f2"
    }
    set names [lmap key {outp outn ready} {dict get $arg $key}]
    lassign [transient [dict get $arg raw] $names [dict get $arg plot]] plot t
    set window [expr {$points * $dt}]
    lassign [ready_window $t [vector $plot [dict get $arg ready]] $window $settle $ready_min] \
        t0 t1 tready
    set y [vsub [resample $t [vector $plot [dict get $arg outp]] $t0 $t1 $points] \
               [resample $t [vector $plot [dict get $arg outn]] $t0 $t1 $points]]
    lassign [psd $y [expr {$window / $points}]] fs ps
    set vn [band_rms $fs $ps {*}$band]

    set acn [lmap key {outp outn inp inn} {dict get $arg $key}]
    set acp [find_plot [raw_read [dict get $arg ac]] -vectors $acn -complex 1 -scale frequency]
    foreach key {outp outn inp inn} {
        set v($key) [vector $acp [dict get $arg $key]]
    }
    set h [lmap op $v(outp) on $v(outn) ip $v(inp) in $v(inn) {
        cdiv [csub $op $on] [csub $ip $in]
    }]
    set gain [gain_at [scale $acp] $h $f]

    if {[dict get $arg psd] ne ""} {
        set chan [open [dict get $arg psd] w]
        foreach x $fs p $ps {
            puts $chan "[format %.6g $x] [format %.6g [expr {sqrt($p)}]]"
        }
        close $chan
    }
    figure vn_uvrms [expr {1e6 * $vn}] %.5g
    figure h_[freq_label $f] $gain %.5g
    figure dr_db [dynamic_range $vin_pk $gain $vn] %.5g
    figure bin_hz [expr {1.0 / $window}] %.6g
}
