# seq_bench.tcl: the checks of the wake-up sequencer's self-checking bench.
#
#   tclsh meas/seq_bench.tcl raw=FILE clk=VEC en=VEC bias_ok=VEC rst=VEC ready=VEC
#       outp=VEC outn=VEC [gated=VEC] [n1=16] [n2=56] [clock=2e6] [reset_time=100n]
#       [band=10m] [final=4u] [stop_budget=5u] [edge_tol=5n] [plot=NAME|INDEX]
#
# The record (benches/seq_bench.sp) holds the clock CLK before seq_wake's own stop (CK1 AND
# EN), its inputs EN and BIAS_OK, its outputs RST_INT and READY (READY after its isolation),
# the model filter's outputs and, with gated=, seq_wake's own clock, CLK AND CLK_EN. A logic level is high above half of CLK's highest value. The reset is
# EN AND BIAS_OK low; each span in which both are high is an episode, from their rise a to
# their fall f (or the record's end). In an episode the synchroniser releases on the second
# CLK rising edge after a (rtl/seq_wake.sv); counted from that edge:
#   rst    RST_INT high from a, falling on the n1-th CLK edge after the release (within
#          half a period after it) and low from then to f; or, if f comes first, high all
#          through the episode;
#   ready  READY low from a, rising on the n2-th edge and high from then to f; or, if f
#          comes first, low all through;
#   settle where READY rises in an episode whose n2-th edge comes before f (on that edge or
#          not): the differential output outp - outn within
#          `band` of its final value, its mean over the last `final` seconds of the episode
#          (which must start after READY), that final value at least `band` from zero (the
#          input step shows at the output);
#   reset  where the episode ends before the record does: RST_INT high and READY low
#          `reset_time` after f, and so until the next episode begins;
#   clock  with gated=: the gated clock rises on every CLK edge in the episode up to the
#          n2-th (READY's) and on none after it until f (seq_wake stops its clock), and
#          each of its pulses that rises and falls in the episode lasts no less than CLK's
#          high time (the median of CLK's pulses) less edge_tol: no runt pulse.
# Then the events that the bench must hold, found from the inputs alone; each passes if the
# checks of its episode and of the next one pass, and the next one counts in full (its n2-th
# edge comes before its end; with gated=, on the restarted clock):
#   en_ready     an episode that EN ends after its n2-th edge (READY high, the clock
#                stopped); the next one need count only to its n1-th edge (the bench drops
#                EN mid-count in it);
#   en_drop      an episode that EN ends after its n1-th edge and before its n2-th;
#   bias_loss    one that BIAS_OK ends, EN high and the clock running, after its n2-th edge;
#   clock_stop   one that BIAS_OK ends after its n2-th edge, within a gap in the CLK edges
#                with EN high (the clock stopped; BIAS_OK falling is the clock-loss
#                detector's stand-in), READY high when the first edge is missed and low
#                within stop_budget of it.
# Only the first event of each kind is judged. Prints one line a check ("check NAME: pass,
# what" or "check NAME: FAIL, why") and the figures checks (how many) and failures (how
# many failed). A record that cannot be read, with a vector missing, too few CLK edges or
# no span with EN and BIAS_OK high, is an error: no figure.

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require tunella::meas
namespace path ::tunella::meas

# Every crossing of level in one pass: {rises falls}, each a list of times.
proc edges {t y level} {
    set rises {}
    set falls {}
    set n [llength $t]
    set ya [lindex $y 0]
    for {set i 1} {$i < $n} {incr i} {
        set yb [lindex $y $i]
        if {($ya < $level && $yb >= $level) || ($ya > $level && $yb <= $level)} {
            set ta [lindex $t [expr {$i - 1}]]
            set tb [lindex $t $i]
            set tx [expr {$ta + ($tb - $ta) * ($level - $ya) / ($yb - $ya)}]
            if {$yb > $ya} { lappend rises $tx } else { lappend falls $tx }
        }
        set ya $yb
    }
    return [list $rises $falls]
}

# Number of times in the sorted list that lie in (a, b].
proc count_in {times a b} {
    set k 0
    foreach x $times {
        if {$x > $b} break
        if {$x > $a} { incr k }
    }
    return $k
}

# Index of the first time in the sorted list after x, or -1.
proc first_after {times x} {
    set i 0
    foreach v $times {
        if {$v > $x} { return $i }
        incr i
    }
    return -1
}

# A check of an episode: also clears the caller's `good` when it fails.
proc echeck {name ok why} {
    upvar good good
    if {![check $name $ok $why]} {
        set good 0
    }
}

# Whether y is above level at time x.
proc high {t y level x} {
    expr {[value_at $t $y $x] > $level}
}

proc us {x} {
    return "[format %.4f [expr {$x * 1e6}]] us"
}

proc ordinal {k} {
    set s th
    if {$k % 100 < 11 || $k % 100 > 13} {
        set s [lindex {th st nd rd th th th th th th} [expr {$k % 10}]]
    }
    return $k$s
}

set results {}
proc check {name ok why} {
    global results
    lappend results [list $name $ok $why]
    return $ok
}

main [info script] {
    set arg [parse_args $argv {raw clk en bias_ok rst ready outp outn} {
        gated "" n1 16 n2 56 clock 2e6 reset_time 100n band 10m final 4u stop_budget 5u
        edge_tol 5n plot ""}]
    foreach key {n1 n2} {
        set $key [dict get $arg $key]
        if {![string is integer -strict [set $key]] || [set $key] < 1} {
            error "$key must be a positive whole number of cycles"
        }
    }
    if {$n2 <= $n1} {
        error "n2 ($n2) must exceed n1 ($n1)"
    }
    foreach key {clock reset_time band final stop_budget edge_tol} {
        set $key [number [dict get $arg $key] $key]
        if {!([set $key] > 0)} {
            error "$key must be positive"
        }
    }
    set T [expr {1.0 / $clock}]
    set keys {clk en bias_ok rst ready outp outn}
    if {[dict get $arg gated] ne ""} {
        lappend keys gated
    }
    set names {}
    foreach key $keys {
        lappend names [dict get $arg $key]
    }
    lassign [transient [dict get $arg raw] $names [dict get $arg plot]] plot t
    foreach key $keys {
        set $key [vector $plot [dict get $arg $key]]
    }
    set t0 [lindex $t 0]
    set tend [lindex $t end]
    set top [tcl::mathfunc::max {*}$clk]
    if {!($top - [tcl::mathfunc::min {*}$clk] >= 0.5)} {
        error "CLK never swings by 0.5 V"
    }
    set level [expr {0.5 * $top}]
    set vd [vsub $outp $outn]
    set arst [lmap a $en b $bias_ok {expr {min($a, $b)}}]

    lassign [edges $t $clk $level] E EF
    if {[llength $E] < $n2 + 2} {
        error "CLK has [llength $E] rising edges, fewer than n2 + 2"
    }
    if {[info exists gated]} {
        lassign [edges $t $gated $level] G GF
        # CLK's high time: the median of its pulses
        set widths [lsort -real [lmap e $E {
            set i [first_after $EF $e]
            expr {$i < 0 ? [continue] : [lindex $EF $i] - $e}
        }]]
        if {![llength $widths]} {
            error "CLK has no whole pulse"
        }
        set high_time [lindex $widths [expr {[llength $widths] / 2}]]
    }
    lassign [edges $t $arst $level] A F
    lassign [edges $t $rst $level] - rst_falls
    lassign [edges $t $ready $level] ready_rises ready_falls
    if {[value_at $t $arst $t0] > $level} {
        error "EN and BIAS_OK are both high at the record's start: no release to count from"
    }
    if {![llength $A]} {
        error "EN and BIAS_OK are never both high"
    }
    # the episodes: {a f ended}
    set episodes {}
    foreach a $A {
        set i [first_after $F $a]
        if {$i < 0} {
            lappend episodes [list $a $tend 0]
        } else {
            lappend episodes [list $a [lindex $F $i] 1]
        }
    }

    # clock gaps with EN high: {last_edge missed_edge next_edge}
    set gaps {}
    foreach ea [lrange $E 0 end-1] eb [lrange $E 1 end] {
        if {$eb - $ea > 1.5 * $T && [high $t $en $level [expr {$ea + $T}]]} {
            lappend gaps [list $ea [expr {$ea + $T}] $eb]
        }
    }

    # per episode: {k kind a f e1 e2 good}; good: each of its checks passed
    set k 0
    set kinds {}
    foreach ep $episodes {
        incr k
        lassign $ep a f ended
        set next [expr {$k < [llength $episodes] ? [lindex $episodes $k 0] : $tend}]
        set tag "release $k"
        set i0 [first_after $E $a]
        set r [expr {$i0 < 0 ? -1 : $i0 + 1}]
        set rel [expr {$r >= 0 && $r < [llength $E] ? [lindex $E $r] : ""}]
        if {$rel eq "" || $rel >= $f} {
            set rel ""
        }
        set e1 ""
        set e2 ""
        if {$rel ne ""} {
            foreach var {e1 e2} n [list $n1 $n2] {
                set j [expr {$r + $n}]
                if {$j < [llength $E] && [lindex $E $j] < $f} {
                    set $var [lindex $E $j]
                }
            }
        }
        set start [expr {$rel ne "" ? "the release at [us $rel]" : "the rise of EN and BIAS_OK at [us $a]"}]
        set good 1

        # rst: high from a, then its first fall on edge n1
        set from [expr {$k == 1 ? min($t0 + $reset_time, $a) : $a}]
        if {$e1 ne ""} {
            lassign [window_range $t $rst $from $e1] lo -
            set j [first_after $rst_falls $a]
            set tr [expr {$j < 0 ? "" : [lindex $rst_falls $j]}]
            if {$lo <= $level} {
                echeck "$tag rst" 0 "RST_INT is not high all through from [us $from] to its ${n1}-cycle edge at [us $e1]"
            } elseif {$tr eq "" || $tr >= $f} {
                echeck "$tag rst" 0 "RST_INT does not fall before the episode ends at [us $f]"
            } else {
                set m [count_in $E $rel $tr]
                set lag [expr {$tr - [lindex $E [expr {$r + $m}]]}]
                # (the window stops reset_time short of f: READY's isolation follows EN at once)
                set again [expr {$tr + 2 * $reset_time < $f ? [lindex [window_range $t $rst \
                    [expr {$tr + $reset_time}] [expr {$f - $reset_time}]] 1] : 0}]
                if {$m == $n1 && $lag < 0.5 * $T && $again < $level} {
                    echeck "$tag rst" 1 "RST_INT falls on the [ordinal $m] CLK edge after $start"
                } elseif {$m == $n1 && $lag < 0.5 * $T} {
                    echeck "$tag rst" 0 "RST_INT falls on the [ordinal $m] CLK edge after $start but rises\
                        again before the episode ends at [us $f]"
                } else {
                    echeck "$tag rst" 0 "RST_INT falls at [us $tr], on the [ordinal $m] CLK edge after $start\
                        ([format %.0f [expr {$lag * 1e9}]] ns after it), not the [ordinal $n1]"
                }
            }
        } else {
            lassign [window_range $t $rst $from $f] lo -
            if {$lo > $level} {
                echeck "$tag rst" 1 "RST_INT stays high until the episode ends at [us $f], before\
                    its [ordinal $n1] edge"
            } else {
                echeck "$tag rst" 0 "RST_INT falls before its [ordinal $n1] CLK edge after $start"
            }
        }

        # ready: low from a, then its first rise on edge n2
        set j [first_after $ready_rises [expr {$from}]]
        set ty [expr {$j < 0 ? "" : [lindex $ready_rises $j]}]
        if {$e2 ne ""} {
            if {[value_at $t $ready $from] > $level} {
                echeck "$tag ready" 0 "READY is high at [us $from], before the count"
            } elseif {$ty eq "" || $ty >= $f} {
                echeck "$tag ready" 0 "READY does not rise before the episode ends at [us $f]"
            } else {
                set m [count_in $E $rel $ty]
                set lag [expr {$m > 0 ? $ty - [lindex $E [expr {$r + $m}]] : 0}]
                set again [expr {$ty + 2 * $reset_time < $f ? [lindex [window_range $t $ready \
                    [expr {$ty + $reset_time}] [expr {$f - $reset_time}]] 0] : $top}]
                if {$m == $n2 && $lag < 0.5 * $T && $again > $level} {
                    echeck "$tag ready" 1 "READY rises on the [ordinal $m] CLK edge after $start"
                } elseif {$m == $n2 && $lag < 0.5 * $T} {
                    echeck "$tag ready" 0 "READY rises on the [ordinal $m] CLK edge after $start but falls\
                        again before the episode ends at [us $f]"
                } else {
                    echeck "$tag ready" 0 "READY rises at [us $ty], on the [ordinal $m] CLK edge after $start\
                        ([format %.0f [expr {$lag * 1e9}]] ns after it), not the [ordinal $n2]"
                }
            }
        } else {
            lassign [window_range $t $ready $from $f] - hi
            if {$hi < $level} {
                echeck "$tag ready" 1 "READY stays low until the episode ends at [us $f], before its\
                    [ordinal $n2] edge"
            } else {
                echeck "$tag ready" 0 "READY rises before its [ordinal $n2] CLK edge after $start"
            }
        }

        # settle: in an episode that counts in full, the output where READY rises (on the
        # n2-th edge or not) against its final value
        if {$e2 ne "" && $ty ne "" && $ty < $f} {
            set w0 [expr {$f - $final}]
            if {$w0 < $ty} {
                echeck "$tag settle" 0 "the episode ends at [us $f], less than [us $final] after READY:\
                    no final value to settle to"
            } else {
                set fin [window_mean $t $vd $w0 $f]
                set at [value_at $t $vd $ty]
                set err [expr {abs($at - $fin)}]
                set what "the output is [format %.2f [expr {$at * 1e3}]] mV at READY,\
                    [format %.2f [expr {$err * 1e3}]] mV from its final [format %.2f [expr {$fin * 1e3}]] mV"
                if {abs($fin) < $band} {
                    echeck "$tag settle" 0 "$what: no step at the output to settle"
                } elseif {$err > $band} {
                    echeck "$tag settle" 0 "$what (band [format %.1f [expr {$band * 1e3}]] mV)"
                } else {
                    echeck "$tag settle" 1 $what
                }
            }
        }

        # clock: the gated clock follows CLK up to READY's edge, then stops until f; no runt
        if {[info exists gated]} {
            set cut [expr {$e2 ne "" ? min($e2 + 0.5 * $T, $f) : $f}]
            set kc [count_in $E $a $cut]
            set kg [count_in $G $a $cut]
            set kx [count_in $G $cut $f]
            set short {}
            set np 0
            foreach g $G {
                if {$g <= $a || $g >= $f} continue
                set i [first_after $GF $g]
                if {$i < 0 || [lindex $GF $i] >= $f} continue
                incr np
                set w [expr {[lindex $GF $i] - $g}]
                if {$w < $high_time - $edge_tol} {
                    lappend short "[format %.1f [expr {$w * 1e9}]] ns at [us $g]"
                }
            }
            set hn "[format %.1f [expr {$high_time * 1e9}]] ns"
            if {$kg != $kc} {
                echeck "$tag clock" 0 "the gated clock rises $kg times where CLK rises $kc, up to\
                    [expr {$e2 ne {} ? {READY's edge} : {the episode's end}}]"
            } elseif {$kx} {
                echeck "$tag clock" 0 "the gated clock rises $kx times after READY's edge, before the\
                    episode ends at [us $f]"
            } elseif {[llength $short]} {
                echeck "$tag clock" 0 "runt pulses of the gated clock, against CLK's high time $hn:\
                    [join [lrange $short 0 2] {, }]"
            } else {
                echeck "$tag clock" 1 "the gated clock rises on CLK's $kc edges[expr {$e2 ne {} ?\
                    { up to READY's and stops until the episode ends} : {}}]; its $np pulses last no less than\
                    CLK's high time $hn"
            }
        }

        # reset: both outputs to their reset levels at once, and held
        set kind ""
        if {$ended} {
            set x [expr {$f + $reset_time}]
            if {$x >= $next} {
                echeck "$tag reset" 0 "the next episode begins within [us $reset_time] of the end at [us $f]"
            } else {
                lassign [window_range $t $rst $x $next] rlo -
                lassign [window_range $t $ready $x $next] - yhi
                if {$rlo > $level && $yhi < $level} {
                    echeck "$tag reset" 1 "RST_INT high and READY low within [us $reset_time] of the end at\
                        [us $f], until [us $next]"
                } else {
                    echeck "$tag reset" 0 "RST_INT [expr {$rlo > $level ? {is high} : {is not high}}], READY\
                        [expr {$yhi < $level ? {is low} : {is not low}}] from [us $x] until [us $next]"
                }
            }
            set kind [expr {[high $t $en $level [expr {$f + 0.5 * $reset_time}]] ? "bias_ok" : "en"}]
        }
        lappend kinds [list $k $kind $a $f $e1 $e2 $good]
    }

    # The events that the bench must hold, found from the inputs (EN, BIAS_OK, CLK); each
    # passes if its own episode's checks and those of the next one, a full count, pass.
    set found {}
    foreach item $kinds {
        lassign $item k kind a f e1 e2 good
        set after [expr {$k + 1}]
        set full 0
        set part 0
        if {$after <= [llength $kinds]} {
            lassign [lindex $kinds [expr {$after - 1}]] - - - - ne1 ne2 ngood
            set full [expr {$ne2 ne "" && $ngood}]
            set part [expr {$ne1 ne "" && $ngood}]
        }
        set event ""
        set counts "counts in full"
        if {$kind eq "en" && $e2 ne ""} {
            set event en_ready
            set w "EN falls at [us $f] with READY high (after the [ordinal $n2] edge),"
            set full $part
            set counts "counts again (to its [ordinal $n1] edge at least)"
        } elseif {$kind eq "en" && $e1 ne "" && $e2 eq ""} {
            set event en_drop
            set w "EN falls at [us $f] mid-count (after the [ordinal $n1] edge, before the [ordinal $n2]),"
        } elseif {$kind eq "bias_ok" && $e2 ne ""} {
            set gap ""
            foreach g $gaps {
                lassign $g ea miss eb
                if {$miss > $a && $miss < $f && $eb > $f} {
                    set gap $g
                }
            }
            if {$gap eq ""} {
                set event bias_loss
                set w "BIAS_OK falls at [us $f] with EN high and CK1 running, after the [ordinal $n2] edge,"
            } else {
                set event clock_stop
                lassign $gap ea miss eb
                set j [first_after $ready_falls $miss]
                set low [expr {$j < 0 ? "" : [lindex $ready_falls $j]}]
                set w "the clock stops at [us $miss] (the first edge missed) and is back at [us $eb],"
                if {![high $t $ready $level $miss]} {
                    set good 0
                    append w " READY is not high then,"
                } elseif {$low eq "" || $low - $miss > $stop_budget} {
                    set good 0
                    append w " READY is not low within [us $stop_budget],"
                } else {
                    append w " READY low [format %.2f [expr {($low - $miss) * 1e6}]] us later,"
                }
            }
        }
        if {$event ne "" && ![dict exists $found $event]} {
            if {$good && $full} {
                append w " then release $after $counts"
            } else {
                set why {}
                if {!$good} { lappend why "release $k fails a check" }
                if {!$full} { lappend why "release $after does not count [expr {$event eq {en_ready} ?\
                    "again (to its [ordinal $n1] edge at least)" : {in full}}] and clean" }
                append w " and [join $why { and }]"
            }
            dict set found $event [list [expr {$good && $full}] $w]
        }
    }
    foreach {name what} {en_ready "EN dropped with READY high" en_drop "EN dropped mid-count"
                         bias_loss "BIAS_OK lost and regained"
                         clock_stop "the clock stopped and restarted"} {
        if {[dict exists $found $name]} {
            check $name {*}[dict get $found $name]
        } else {
            check $name 0 "the record holds no event of $what"
        }
    }

    set failures 0
    foreach item $results {
        lassign $item name ok w
        if {!$ok} { incr failures }
        puts "check $name: [expr {$ok ? {pass} : {FAIL}}], [string map {= :} $w]"
    }
    figure checks [llength $results] %d
    figure failures $failures %d
}
