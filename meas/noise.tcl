# noise.tcl: output noise over a band and dynamic range, from .noise and .ac.
#
#   tclsh meas/noise.tcl noise=FILE ac=FILE [onoise=onoise_spectrum] outp=VEC outn=VEC
#       inp=VEC inn=VEC [f=1e3] [band=1e3,200e3] [vin_pk=20e-3]
#       [noise_plot=NAME|INDEX] [ac_plot=NAME|INDEX]
#
# The noise file holds a real plot with scale frequency and the output noise density
# onoise in V/sqrt(Hz) (ngspice's default; not with sqrnoise), log-spaced; the last such
# plot is used. vn = sqrt(integral of onoise^2 over the band), with onoise^2 a power law
# of f between swept points (straight in log-log). The ac file holds a complex plot with
# scale frequency and the four nodes; |H(f)| = |outp - outn| / |inp - inn| at the swept
# point f (or log-log interpolated between its neighbours). Both may be one file.
# DR = 20*log10((vin_pk/sqrt(2))*|H(f)| / vn). This is the noise of what the deck
# simulates; a deck that holds the reference's bias at a fixed voltage leaves out the
# reference's own noise.
#
# Prints: vn_uvrms (vn in uV rms), h_<f> (|H(f)|, e.g. h_1k), dr_db.

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require tunella::meas
namespace path ::tunella::meas

main [info script] {
    set arg [parse_args $argv {noise ac outp outn inp inn} {
        onoise onoise_spectrum f 1e3 band 1e3,200e3 vin_pk 20e-3 noise_plot "" ac_plot ""}]
    set f [number [dict get $arg f] f]
    set band [numbers [dict get $arg band] band]
    if {[llength $band] != 2} {
        error "band must be two frequencies f1,f2"
    }
    set vin_pk [number [dict get $arg vin_pk] vin_pk]

    set plot [find_plot [raw_read [dict get $arg noise]] -select [dict get $arg noise_plot] \
                  -vectors [list [dict get $arg onoise]] -complex 0 -scale frequency]
    set vn [noise_rms [scale $plot] [vector $plot [dict get $arg onoise]] {*}$band]

    set names [lmap key {outp outn inp inn} {dict get $arg $key}]
    set plot [find_plot [raw_read [dict get $arg ac]] -select [dict get $arg ac_plot] \
                  -vectors $names -complex 1 -scale frequency]
    foreach key {outp outn inp inn} {
        set v($key) [vector $plot [dict get $arg $key]]
    }
    set h [lmap op $v(outp) on $v(outn) ip $v(inp) in $v(inn) {
        cdiv [csub $op $on] [csub $ip $in]
    }]
    set gain [gain_at [scale $plot] $h $f]

    figure vn_uvrms [expr {1e6 * $vn}] %.5g
    figure h_[freq_label $f] $gain %.5g
    figure dr_db [dynamic_range $vin_pk $gain $vn] %.5g
}
