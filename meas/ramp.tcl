# ramp.tcl: the sequencer's outputs while the supply ramps with EN tied high (RV-10).
#
#   tclsh meas/ramp.tcl raw=FILE vdda=VEC rst=VEC ready=VEC tails=VEC,VEC,...
#       [bias_ok=VEC] [clock=2e6] [tail_band=0.01] [from=0.3] [edge=20e-9] [ready_min=0.5]
#       [plot=NAME|INDEX]
#
# The record holds the switched supply VDDA, the integrators' reset RST_INT (high = reset, at
# VDDA's level), READY (at VSS's level, the record's ground) and the tail currents of a run
# in which VDD ramps from 0 with EN tied to it. The judged span starts where VDDA first rises
# through `from` volts (0.3 V):
#   release: RST_INT's last fall through half of VDDA (the sequencer's release);
#   rise:    READY's last rise through half its final level;
#   rst_low_v_max:    the largest VDDA - RST_INT from the span's start until `edge` before
#                     the release (RST_INT must sit at VDDA until then);
#   ready_high_v_max: the largest READY from the span's start until `edge` before the rise;
#   ready_rises:      READY's rises through half its final level over the whole record;
#   ready_margin_us:  the rise less the time the tails, averaged over each clock period
#                     (periods counted back from the record's end), are all within tail_band
#                     of their settled values (their means over the last period).
# `edge` leaves the edges themselves out (the sequencer's outputs take a few ns). With
# bias_ok, also BIAS_OK's last rise through half of VDDA (its time and VDDA then) and the
# number of its rises from the span's start (a BIAS_OK already above half of VDDA there
# counts as one, at the span's start).
# A VDDA that never reaches `from`, an RST_INT that never falls or a READY that never rises
# (by ready_min volts), or either released before the judged span (less `edge`) has begun,
# fails the run.
#
# Prints: rst_low_v_max, ready_high_v_max, ready_rises, ready_margin_us, t_from_us,
# t_release_us, t_ready_us, t_settle_us, and with bias_ok t_bias_ok_us, vdda_bias_ok_v,
# bias_ok_rises.

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require tunella::meas
namespace path ::tunella::meas

# Largest sample of y over [t0, t1] (end points interpolated); t1 before t0 gives "".
proc largest {t y t0 t1} {
    if {$t1 < $t0} {
        return ""
    }
    return [lindex [window_range $t $y $t0 $t1] 1]
}

main [info script] {
    set arg [parse_args $argv {raw vdda rst ready tails} {
        bias_ok "" clock 2e6 tail_band 0.01 from 0.3 edge 20e-9 ready_min 0.5 plot ""}]
    foreach key {clock tail_band from edge ready_min} {
        set $key [number [dict get $arg $key] $key]
    }
    if {!($clock > 0)} {
        error "clock must be positive"
    }
    if {!($from > 0) || !($edge >= 0)} {
        error "from must be positive and edge not negative"
    }
    set period [expr {1.0 / $clock}]
    set tails [split [dict get $arg tails] ,]
    set names [concat [lmap key {vdda rst ready} {dict get $arg $key}] $tails]
    if {[dict get $arg bias_ok] ne ""} {
        lappend names [dict get $arg bias_ok]
    }
    lassign [transient [dict get $arg raw] $names [dict get $arg plot]] plot t

    set vdda [vector $plot [dict get $arg vdda]]
    set t0 [cross $t $vdda $from rise]
    if {$t0 eq "" || [lindex $vdda 0] >= $from} {
        error "VDDA never rises through $from V"
    }
    figure t_from_us [expr {$t0 * 1e6}] %.5g

    # RST_INT against VDDA: the sequencer's release is its last fall through half of VDDA.
    set rst [vector $plot [dict get $arg rst]]
    set rel [lmap r $rst v $vdda {expr {$r - 0.5 * $v}}]
    set falls [crossings $t $rel 0.0 fall $t0]
    if {[llength $falls] == 0} {
        error "RST_INT never falls below half of VDDA after VDDA reaches $from V"
    }
    set release [lindex $falls end]
    set low [lmap r $rst v $vdda {expr {$v - $r}}]
    set rmax [largest $t $low $t0 [expr {$release - $edge}]]
    if {$rmax eq ""} {
        error "RST_INT is released before VDDA reaches $from V, or within edge of it"
    }

    # READY: its last rise through half its final level.
    set ready [vector $plot [dict get $arg ready]]
    set high [lindex $ready end]
    if {!($high - [lindex $ready 0] >= $ready_min)} {
        error "READY never rises (it ends [format %.4g $high] V)"
    }
    set rises [crossings $t $ready [expr {0.5 * $high}] rise]
    if {[llength $rises] == 0} {
        error "READY never crosses half its final level"
    }
    set rise [lindex $rises end]
    set hmax [largest $t $ready $t0 [expr {$rise - $edge}]]
    if {$hmax eq ""} {
        error "READY rises before VDDA reaches $from V"
    }

    # The tails' settling: the latest of them.
    set settle [lindex $t 0]
    foreach name $tails {
        lassign [settle_time $t [vector $plot $name] -period $period -band $tail_band \
                     -relative 1 -average 1] when settled
        note "tail $name settles to [format %.4g $settled] A at [format %.4g [expr {$when * 1e6}]] us"
        set settle [expr {max($settle, $when)}]
    }

    if {[dict get $arg bias_ok] ne ""} {
        set ok [vector $plot [dict get $arg bias_ok]]
        set okrel [lmap b $ok v $vdda {expr {$b - 0.5 * $v}}]
        set okrises [crossings $t $okrel 0.0 rise $t0]
        if {[value_at $t $okrel $t0] > 0} {
            # already 'good' when the span starts: that counts as a rise
            set okrises [linsert $okrises 0 $t0]
        }
        if {[llength $okrises] == 0} {
            error "BIAS_OK never rises above half of VDDA after VDDA reaches $from V"
        }
        set tok [lindex $okrises end]
        figure t_bias_ok_us [expr {$tok * 1e6}] %.5g
        figure vdda_bias_ok_v [value_at $t $vdda $tok] %.4g
        figure bias_ok_rises [llength $okrises] %d
    }

    figure t_release_us [expr {$release * 1e6}] %.5g
    figure t_ready_us [expr {$rise * 1e6}] %.5g
    figure t_settle_us [expr {$settle * 1e6}] %.5g
    figure rst_low_v_max $rmax %.4g
    figure ready_high_v_max $hmax %.4g
    figure ready_rises [llength $rises] %d
    figure ready_margin_us [expr {($rise - $settle) * 1e6}] %.5g
}
