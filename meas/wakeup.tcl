# wakeup.tcl: wake-up time of the macro from a power-up transient.
#
#   tclsh meas/wakeup.tcl raw=FILE en=VEC ready=VEC rst=VEC outp=VEC outn=VEC
#       tails=VEC,VEC,... [clock=2e6] [tail_band=0.01] [cm_band=10e-3]
#       [ready_min=0.5] [plot=NAME|INDEX]
#
# Times count from EN's rising edge, its first crossing of half its final level. A
# settled value is a signal's mean over the record's last clock period; the record
# should end on a clock edge and be long enough to settle. Each signal below is first
# averaged over each clock period (periods counted back from the record's end), and
# its settling time is the end of the last period outside its band:
#   t_tail: each tail current within tail_band (1%) of its settled value; the latest.
#   t_cm:   output common mode (outp + outn)/2 within cm_band (10 mV) of its settled value.
#   t_ready: READY's first crossing of half its final level (it must rise by at least
#            ready_min volts; a READY that never rises fails the run).
# t_wake is the latest of the three; ready_margin is READY's time less the later of t_tail
# and t_cm, negative when READY comes before the filter has settled (review of the
# signed-off macro: the counts are chosen from the slowest corner's settling). reset_step is the integrators' release step: the
# differential output outp - outn averaged over 0.2 to 0.7 us after RST's first falling
# crossing of half its highest level after EN rises, less its average over the 0.5 us
# before that edge, in magnitude; reset_step_cm the same of the common mode.
# The power-up: RST (the integrators' reset, in the switched domain) must come up high with
# the supply and fall once, and READY rise once: t_rst_high is the time from EN to RST's first
# rise through half its highest level; powerup_glitches counts RST's falls and READY's rises
# after EN beyond the one each that a clean power-up has (review of the first cut, RV-3).
#
# Prints: t_tail<k>_us for each tail in order, t_tail_us, t_cm_us, t_ready_us,
# t_wake_us, ready_margin_us, reset_step_mv, reset_step_cm_mv, t_rst_high_us, powerup_glitches.

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require tunella::meas
namespace path ::tunella::meas

main [info script] {
    set arg [parse_args $argv {raw en ready rst outp outn tails} {
        clock 2e6 tail_band 0.01 cm_band 10e-3 ready_min 0.5 plot ""}]
    foreach key {clock tail_band cm_band ready_min} {
        set $key [number [dict get $arg $key] $key]
    }
    if {!($clock > 0)} {
        error "clock must be positive"
    }
    set period [expr {1.0 / $clock}]
    set tails [split [dict get $arg tails] ,]
    set names [concat [lmap key {en ready rst outp outn} {dict get $arg $key}] $tails]
    lassign [transient [dict get $arg raw] $names [dict get $arg plot]] plot t

    # EN's rising edge.
    set en [vector $plot [dict get $arg en]]
    set high [lindex $en end]
    if {!($high - [lindex $en 0] >= $ready_min)} {
        error "EN never rises (it ends [format %.4g $high] V)"
    }
    set ten [cross $t $en [expr {0.5 * $high}] rise]
    if {$ten eq "" || [lindex $en 0] >= 0.5 * $high} {
        error "EN does not rise from low inside the record"
    }
    note "EN rises at [format %.4g [expr {$ten * 1e6}]] us"

    set tready [ready_time $t [vector $plot [dict get $arg ready]] $ready_min]
    if {$tready < $ten} {
        error "READY rises before EN"
    }

    set ttail 0.0
    set k 0
    foreach name $tails {
        incr k
        lassign [settle_time $t [vector $plot $name] -period $period -band $tail_band \
                     -relative 1 -average 1] when settled
        set tk [expr {max(0.0, $when - $ten)}]
        note "tail $name settles to [format %.4g $settled] A"
        figure t_tail${k}_us [expr {$tk * 1e6}] %.5g
        set ttail [expr {max($ttail, $tk)}]
    }

    set outp [vector $plot [dict get $arg outp]]
    set outn [vector $plot [dict get $arg outn]]
    lassign [settle_time $t [vavg $outp $outn] -period $period -band $cm_band -average 1] \
        when settled
    note "output common mode settles to [format %.4g $settled] V"
    set tcm [expr {max(0.0, $when - $ten)}]
    set trdy [expr {$tready - $ten}]

    # The integrators' release: RST's falling edge after EN rises.
    set rst [vector $plot [dict get $arg rst]]
    lassign [release_step $t $rst $outp $outn $ten $ready_min] step_diff step_cm

    # The power-up: RST high with the supply, one fall of RST and one rise of READY.
    set rlevel [expr {0.5 * [tcl::mathfunc::max {*}[lrange $rst [locate $t $ten] end]]}]
    set trh [cross $t $rst $rlevel rise $ten]
    if {$trh eq ""} {
        error "RST never rises after EN"
    }
    set ready [vector $plot [dict get $arg ready]]
    set glitches [expr {[llength [crossings $t $rst $rlevel fall $trh]] - 1
                        + [llength [crossings $t $ready [expr {0.5 * [lindex $ready end]}] rise $ten]] - 1}]

    figure t_tail_us [expr {$ttail * 1e6}] %.5g
    figure t_cm_us [expr {$tcm * 1e6}] %.5g
    figure t_ready_us [expr {$trdy * 1e6}] %.5g
    figure t_wake_us [expr {max($ttail, $tcm, $trdy) * 1e6}] %.5g
    figure ready_margin_us [expr {($trdy - max($ttail, $tcm)) * 1e6}] %.5g
    figure reset_step_mv [expr {1e3 * abs($step_diff)}] %.5g
    figure reset_step_cm_mv [expr {1e3 * abs($step_cm)}] %.5g
    figure t_rst_high_us [expr {($trh - $ten) * 1e6}] %.5g
    figure powerup_glitches $glitches %d
}
