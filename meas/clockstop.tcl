# clockstop.tcl: READY against a stopped clock and a forced loss of the reference.
#
#   tclsh meas/clockstop.tcl raw=FILE ready=VEC tail=VEC stop=T restart=T loss=T release=T
#       [clock=2e6] [tail_band=0.01] [ready_min=0.5] [plot=NAME|INDEX]
#
# The record holds READY and one tail current of a run in which, with READY high, the clock
# stops at `stop` and restarts at `restart`, and later the reference is forced off from
# `loss` to `release` (stop < restart < loss < release < end of the record). READY's level
# is half its highest value. For each event:
#   t_low:   from the event to READY's first fall after it;
#   tail:    the tail current averaged over the clock period before that fall, in percent
#            of its settled value (its mean over the period before `stop`);
#   t_ready: from the restart (release) to READY's first rise after its fall;
#   margin:  that rise less the time the tail, averaged over each clock period, settles
#            within tail_band of its new value (the mean over the last period before
#            `loss`, or before the record's end), counted from the restart (release).
# A READY that is not high at `stop` or `loss`, never falls after an event or never rises
# again before the next event (the record's end) fails the run.
#
# Prints: t_low_clk_us, t_low_loss_us, tail_clk_pct, tail_loss_pct, t_ready_restart_us,
# t_ready_release_us, ready_margin_us (the smaller margin; negative: READY rose early).

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require tunella::meas
namespace path ::tunella::meas

# The part of the record between times a and b.
proc slice {t y a b} {
    set i [locate $t $a]
    set j [expr {min([locate $t $b] + 1, [llength $t] - 1)}]
    return [list [lrange $t $i $j] [lrange $y $i $j]]
}

main [info script] {
    set arg [parse_args $argv {raw ready tail stop restart loss release} {
        clock 2e6 tail_band 0.01 ready_min 0.5 plot ""}]
    foreach key {clock tail_band ready_min stop restart loss release} {
        set $key [number [dict get $arg $key] $key]
    }
    if {!($clock > 0)} {
        error "clock must be positive"
    }
    if {!($stop < $restart && $restart < $loss && $loss < $release)} {
        error "the events must come in the order stop < restart < loss < release"
    }
    set period [expr {1.0 / $clock}]
    lassign [transient [dict get $arg raw] [list [dict get $arg ready] [dict get $arg tail]] \
                 [dict get $arg plot]] plot t
    set ready [vector $plot [dict get $arg ready]]
    set tail [vector $plot [dict get $arg tail]]
    set end [lindex $t end]
    check_window $t [expr {$stop - $period}] [expr {$release + $period}] "the events"

    set high [tcl::mathfunc::max {*}$ready]
    if {!($high - [tcl::mathfunc::min {*}$ready] >= $ready_min)} {
        error "READY never swings by $ready_min V"
    }
    set level [expr {0.5 * $high}]
    set settled [window_mean $t $tail [expr {$stop - $period}] $stop]
    if {$settled == 0} {
        error "the tail current is zero before the clock stops"
    }

    set margins {}
    foreach event {clk loss} at [list $stop $loss] back [list $restart $release] \
            next [list $loss $end] label {restart release} {
        if {[value_at $t $ready $at] < $level} {
            error "READY is not high when the [expr {$event eq {clk} ? {clock stops} : {loss begins}}]"
        }
        set fall [cross $t $ready $level fall $at]
        if {$fall eq ""} {
            error "READY never falls after [expr {$event eq {clk} ? {the clock stops} : {the loss}}]"
        }
        figure t_low_${event}_us [expr {($fall - $at) * 1e6}] %.5g
        set before [window_mean $t $tail [expr {max($fall - $period, [lindex $t 0])}] $fall]
        figure tail_${event}_pct [expr {100.0 * $before / $settled}] %.5g
        set rise [cross $t $ready $level rise $fall]
        if {$rise eq "" || $rise > $next} {
            error "READY does not rise again after the $label before [Sec $next] s"
        }
        figure t_ready_${label}_us [expr {($rise - $back) * 1e6}] %.5g
        lassign [slice $t $tail $back $next] ts ys
        lassign [settle_time $ts $ys -period $period -band $tail_band -relative 1 -average 1] \
            when
        note "after the $label the tail settles at [format %.4g [expr {$when * 1e6}]] us,\
              READY rises at [format %.4g [expr {$rise * 1e6}]] us"
        lappend margins [expr {$rise - $when}]
    }
    figure ready_margin_us [expr {[tcl::mathfunc::min {*}$margins] * 1e6}] %.5g
}
