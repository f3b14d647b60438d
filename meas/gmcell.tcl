# gmcell.tcl: the model's parameters from one gm_cell (the model bench's cell simulation,
# benches/model_gm.sp).
#
#   tclsh meas/gmcell.tcl dc=FILE go=FILE acin=FILE acout=FILE noise=FILE itail=AMPERES
#       temp=CELSIUS [vd=vd] [vo=vo] [outp=vop#branch] [outn=von#branch] [inp=vinp#branch]
#       [inn=vinn#branch] [onoise=onoise_spectrum] [fit=10e-3] [gofit=20e-3]
#       [span=75e-3] [band=1e3,200e3]
#
# id = outp - outn is the cell's short-circuit differential current I1 - I2 (outp, outn:
# the currents out of the cell through the sources that hold its outputs).
#   dc     vd swept: gm = d id / d vd at 0 (a cubic fit over +-fit), n = itail / (2 UT gm)
#          with UT = k T / q at temp; tanh_err_pct = 100 max |id - itail tanh(vd / (2 n UT))|
#          / itail over +-span
#   go     vo swept (outputs at VCM +- vo/2): go = -d id / d vo at 0 (a quadratic fit over
#          +-gofit), the output conductance per side
#   acin   one AC point at f, vd = 1 (inputs +-1/2), outputs held: inp, inn are the currents
#          into the inputs; cin is Im Y / w per side, the mean of the two sides; the
#          transconductance there, outp - outn, lags by phi (gm_phase_deg), taken as one pole:
#          fp = f / tan(phi) (a lead, or no lag, is an error)
#   acout  one AC point, vo = 1, inputs held: cout per side from -outp / (1/2) and outn / (1/2);
#          go_ac_ns is the real part there
#   noise  .noise of id (A/sqrt(Hz) as onoise): S = sid (1 + fnc / f) fitted over band
#
# Prints: gm_us, n, tanh_err_pct, go_ns, go_ac_ns, cin_ff, cout_ff, gm_phase_deg, fp_mhz,
# in_parthz (sqrt(sid), pA/sqrt(Hz)), fnc_hz.

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require tunella::meas
source [file join [file dirname [file normalize [info script]]] lib model.tcl]
namespace path ::tunella::meas

# The AC plot of a file: its one frequency and the named complex vectors' first values.
proc ac_point {path names} {
    set plot [find_plot [raw_read $path] -vectors $names -complex 1 -scale frequency]
    set f [lindex [scale $plot] 0]
    return [list $f {*}[lmap name $names {lindex [vector $plot $name] 0}]]
}

# The DC sweep of a file: the swept voltage and the differential current outp - outn.
proc dc_sweep {path sweep outp outn} {
    set plot [find_plot [raw_read $path] -vectors [list $sweep $outp $outn] -complex 0]
    return [list [real_vector $plot $sweep] \
                 [vsub [real_vector $plot $outp] [real_vector $plot $outn]]]
}

main [info script] {
    set arg [parse_args $argv {dc go acin acout noise itail temp} {
        vd vd vo vo outp vop#branch outn von#branch inp vinp#branch inn vinn#branch
        onoise onoise_spectrum fit 10e-3 gofit 20e-3 span 75e-3 band 1e3,200e3}]
    foreach key {itail temp fit gofit span} {
        set $key [number [dict get $arg $key] $key]
    }
    set band [numbers [dict get $arg band] band]
    if {[llength $band] != 2} {
        error "band must be two frequencies f1,f2"
    }
    set outp [dict get $arg outp]
    set outn [dict get $arg outn]

    lassign [dc_sweep [dict get $arg dc] [dict get $arg vd] $outp $outn] vd id
    set gm [poly_slope $vd $id 0.0 $fit 3]
    set n [slope_factor $itail $gm $temp]
    set ut [thermal_voltage $temp]
    set terr [tanh_error $vd $id $itail $n $ut $span]

    lassign [dc_sweep [dict get $arg go] [dict get $arg vo] $outp $outn] vo io
    set go [expr {-[poly_slope $vo $io 0.0 $gofit 2]}]
    if {!($go > 0)} {
        error "the output conductance comes out [format %.4g $go] S: not positive"
    }

    lassign [ac_point [dict get $arg acin] [list [dict get $arg inp] [dict get $arg inn] $outp $outn]] \
        f ip in gp gn
    set cp [lindex [admittance $f $ip {0.5 0}] 1]
    set cn [lindex [admittance $f $in {-0.5 0}] 1]
    set lag [expr {-[carg [csub $gp $gn]]}]
    if {!($lag > 0 && $lag < acos(-1.0) / 2)} {
        error "the transconductance at [format %.4g $f] Hz has a phase of\
                [format %.4g [expr {-$lag * 180 / acos(-1.0)}]] deg: no lag for a pole"
    }
    set fp [expr {$f / tan($lag)}]
    lassign [ac_point [dict get $arg acout] [list $outp $outn]] f op on
    lassign [admittance $f [csub {0 0} $op] {0.5 0}] gp cop
    lassign [admittance $f $on {0.5 0}] gn con
    foreach c [list $cp $cn $cop $con] {
        if {!($c > 0)} {
            error "a capacitance comes out [format %.4g $c] F: not positive"
        }
    }

    set plot [find_plot [raw_read [dict get $arg noise]] -vectors [list [dict get $arg onoise]] \
                  -complex 0 -scale frequency]
    lassign [fit_flicker [scale $plot] [vector $plot [dict get $arg onoise]] {*}$band] sid fnc

    figure gm_us [expr {1e6 * $gm}] %.6g
    figure n $n %.6g
    figure tanh_err_pct [expr {100.0 * $terr}] %.4g
    figure go_ns [expr {1e9 * $go}] %.6g
    figure go_ac_ns [expr {0.5e9 * ($gp + $gn)}] %.6g
    figure cin_ff [expr {0.5e15 * ($cp + $cn)}] %.6g
    figure cout_ff [expr {0.5e15 * ($cop + $con)}] %.6g
    figure gm_phase_deg [expr {-$lag * 180.0 / acos(-1.0)}] %.6g
    figure fp_mhz [expr {1e-6 * $fp}] %.6g
    figure in_parthz [expr {1e12 * sqrt($sid)}] %.6g
    figure fnc_hz $fnc %.6g
}
