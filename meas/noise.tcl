# noise.tcl: output noise over a band and dynamic range, from .noise and .ac.
#
#   tclsh meas/noise.tcl noise=FILE ac=FILE [onoise=onoise_spectrum] outp=VEC outn=VEC
#       inp=VEC inn=VEC [f=1e3] [band=1e3,200e3] [vin_pk=20e-3]
#       [noise_plot=NAME|INDEX] [ac_plot=NAME|INDEX]
#       [cm=FILE [cm_offset=cm_offset]] [vcm=FILE vcm_node=VEC [load_dv=10e-3]]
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
# cm= (RV-9): complex plots, one a run, each with the four nodes and the vector cm_offset
# (the input common mode's distance from VCM, V; one run at 0). Each run's H0 is |H| at its
# lowest frequency in dB and its fc where |H| has fallen 3.0103 dB below it (corner_freq);
# cm_window_mv is the smaller of the distances below and above VCM within which fc stays
# within 2 % and H0 within 0.2 dB of the run at VCM (cm_window; a side that stays within
# them over the whole sweep gives the sweep's end, and a note says so).
# vcm=: a real plot of a .dc sweep of a current into VCM (its scale, A, through 0) with VCM's
# voltage vcm_node: vcm_rout_kohm is its slope at zero, vcm_load_na_10mv the least current
# either way that moves VCM by load_dv (vcm_load).
#
# Prints: vn_uvrms (vn in uV rms), h_<f> (|H(f)|, e.g. h_1k), dr_db; with cm=, cm_down_mv,
# cm_up_mv, cm_window_mv; with vcm=, vcm_rout_kohm, vcm_load_na_10mv (its name from load_dv).

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require tunella::meas
namespace path ::tunella::meas

main [info script] {
    set arg [parse_args $argv {noise ac outp outn inp inn} {
        onoise onoise_spectrum f 1e3 band 1e3,200e3 vin_pk 20e-3 noise_plot "" ac_plot ""
        cm "" cm_offset cm_offset vcm "" vcm_node "" load_dv 10e-3}]
    if {[dict get $arg vcm] ne "" && [dict get $arg vcm_node] eq ""} {
        error "vcm= needs vcm_node= (VCM's vector in the sweep)"
    }
    set load_dv [number [dict get $arg load_dv] load_dv]
    if {!($load_dv > 0)} {
        error "load_dv must be positive"
    }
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

    if {[dict get $arg cm] ne ""} {
        set vecs [concat $names [list [dict get $arg cm_offset]]]
        set offsets {}
        set h0s {}
        set fcs {}
        foreach plot [raw_read [dict get $arg cm]] {
            if {![dict get $plot complex]} continue
            if {[lsearch -exact [lmap n $vecs {has_vector $plot $n}] 0] >= 0} continue
            foreach key {outp outn inp inn} {
                set v($key) [vector $plot [dict get $arg $key]]
            }
            set gdb [lmap op $v(outp) on $v(outn) ip $v(inp) in $v(inn) {
                db [cabs [cdiv [csub $op $on] [csub $ip $in]]]
            }]
            lappend offsets [lindex [real_vector $plot [dict get $arg cm_offset]] 0]
            lappend h0s [lindex $gdb 0]
            lappend fcs [corner_freq [scale $plot] $gdb 3.0103]
        }
        if {[llength $offsets] < 3} {
            error "[dict get $arg cm] holds [llength $offsets] runs with [join $vecs {, }]: fewer than three"
        }
        set w [cm_window $offsets $h0s $fcs]
        foreach side {down up} {
            if {[dict get $w ${side}_open]} {
                note "cm window: within the limits over the whole sweep $side from VCM\
                      ([format %.0f [expr {1e3 * [dict get $w $side]}]] mV): a lower bound"
            }
        }
        figure cm_down_mv [expr {1e3 * [dict get $w down]}] %.4g
        figure cm_up_mv [expr {1e3 * [dict get $w up]}] %.4g
        figure cm_window_mv [expr {1e3 * [dict get $w window]}] %.4g
    }

    if {[dict get $arg vcm] ne ""} {
        set plot [find_plot [raw_read [dict get $arg vcm]] -vectors [list [dict get $arg vcm_node]] \
                      -complex 0]
        set l [vcm_load [scale $plot] [vector $plot [dict get $arg vcm_node]] $load_dv]
        foreach side {sink source} {
            if {[dict get $l ${side}_open]} {
                note "VCM load: under [format %g [expr {1e3 * $load_dv}]] mV over the whole sweep\
                      ($side, [format %.4g [expr {1e9 * [dict get $l load_$side]}]] nA): a lower bound"
            }
        }
        figure vcm_rout_kohm [expr {1e-3 * [dict get $l rout]}] %.4g
        figure vcm_load_na_[format %g [expr {1e3 * $load_dv}]]mv [expr {1e9 * [dict get $l load]}] %.4g
    }
}
