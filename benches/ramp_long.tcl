# ramp_long.tcl: the supply-ramp bench's recorded variants (make ramp-routed, make ramp-slow;
# not part of CI).
#
#   tclsh benches/ramp_long.tcl [view=cosim|routed] [corner=tt] [tramp=T] [tstop=T]
#       [config=signoff/tunella.toml] [out=build/ramp_long]
#
# First runs the ramp bench through signoff at the corner (signoff sim CONFIG ramp --corner
# CORNER, seq_wake in d_cosim, the 50 us ramp of CI), which prints its figures and leaves the
# corner's deck (run.sp: the kit's models, the options) and netlist (cells.spice: the extracted
# core) in its folder. Then benches/ramp.sp again with that header and netlist, its ramp and
# record set to tramp and tstop where given (else the deck's own, 50 us and 78 us), and
# seq_wake either in d_cosim (view=cosim) or as the routed netlist of the OpenROAD flow on the
# kit's cells at transistor level (view=routed, build/seq_wake_routed.spice from make flow; the
# cells it calls that the bench's netlist lacks are taken from the kit's sg13g2_stdcell.spice;
# the run's own transient options, not tran_options.spice's, with trtol 1), which shows the
# real flops' state at low supply. meas/ramp.tcl reads the record; its figures, the view, the
# ramp and the wall time go to OUT/figures.txt. Any failed run or missing figure ends it with
# one error line and a non-zero exit.

set root [pwd]
lappend auto_path [file join $root meas lib]
package require tunella::meas
source [file join $root meas lib runs.tcl]
namespace path ::tunella::meas

proc fail {text} {
    puts stderr "error: ramp_long.tcl: $text"
    exit 1
}

if {[catch {parse_args $argv {} {view cosim corner tt tramp "" tstop ""
        config signoff/tunella.toml out build/ramp_long}} arg]} {
    fail $arg
}
dict with arg {}
if {$view ni {cosim routed}} {
    fail "view must be cosim or routed, not '$view'"
}
foreach key {tramp tstop} {
    if {[set $key] ne "" && ![regexp {^[0-9.]+(e-?[0-9]+)?[munp]?$} [set $key]]} {
        fail "$key must be a time such as 50u, not '[set $key]'"
    }
}

# 1. The CI bench at the corner, through signoff: its figures and its deck and netlist.
if {[catch {signoff_sim $root $config ramp $corner \
        [file normalize [file join $root build signoff ramp_long_$corner]]} got]} {
    fail $got
}
set sim [lindex $got 0]
set run [file join $sim spec ramp $corner]
foreach path [list [file join $run run.sp] [file join $run cells.spice]] {
    if {![file readable $path]} {
        fail "signoff sim left no $path"
    }
}
# the header: the run's deck up to its netlist (models, options, temperature, supply)
set deck [Slurp [file join $run run.sp]]
set cut [string first "\n.include cells.spice" $deck]
if {$cut < 0} {
    fail "the run's deck [file join $run run.sp] includes no cells.spice"
}
set header [string range $deck 0 $cut]
set cells [Slurp [file join $run cells.spice]]
# ngspice's start-up file of that run (the kit's OSDI models, one thread)
set init [file join $sim spice]
if {![file readable [file join $init .spiceinit]]} {
    fail "signoff sim left no [file join $init .spiceinit]"
}
set env(SPICE_USERINIT_DIR) $init

# 2. The deck: benches/ramp.sp with its ramp and record, and the chosen seq_wake view.
set out [file normalize [file join $root $out]]
file mkdir $out
set body [join [flatten_deck [file join $root benches ramp.sp] $root] \n]
foreach {key value} [list tramp $tramp tstop $tstop] {
    if {$value eq ""} {
        regexp -line "^\\.param $key = (\\S+)\$" $body -> value
        set $key $value
        continue
    }
    if {![regsub -line "^\\.param $key = \\S+\$" $body ".param $key = $value" body]} {
        fail "benches/ramp.sp has no line .param $key = ..."
    }
}
if {$view eq "routed"} {
    set routed [file join $root build seq_wake_routed.spice]
    if {![file readable $routed]} {
        fail "no $routed (make flow)"
    }
    if {![regsub {(?w)^\.subckt seq_wake .*?^\.ends seq_wake[^\n]*} $body \
            ".include $routed" body]} {
        fail "the flattened ramp.sp holds no .subckt seq_wake"
    }
    # with the kit's cells at transistor level the deck keeps the run's options (reltol 1e-4,
    # chgtol 1e-15), as pdown and supply_logic do: with tran_options.spice's the first run
    # stopped on 'timestep too small' at 33 us (slow_cold, node xdut.xenbuf.net1)
    if {![regsub -line {^\.option reltol=1e-3 chgtol=1e-14$} $body \
            "* (tran_options.spice's .option left out: seq_wake at transistor level)" body]} {
        fail "the flattened ramp.sp holds no .option line of tran_options.spice"
    }
    # and trtol 1 (ngspice's default 7): with 7 the run stopped on 'timestep too small' at
    # 43.7 us, as BIAS_OK rose (slow_cold, node xdut.xenbuf.net1); with 1 it ran through
    if {![regsub -line {^(\.option [^\n]*)$} $header {\1 trtol=1} header]} {
        fail "the run's deck has no .option line"
    }
    # the kit's cells that the routed netlist calls and the bench's netlist lacks
    set lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set kit [Slurp $lib]
    foreach name [missing_cells [Slurp $routed] $cells] {
        if {![regexp -nocase "(?w)^\\.subckt $name .*?^\\.ends\[^\n\]*" $kit sub]} {
            fail "the kit's $lib holds no $name"
        }
        append cells "\n$sub\n"
    }
} else {
    set body [icarus_local $body $out $root]
}
set f [open [file join $out cells.spice] w]
puts $f $cells
close $f
set f [open [file join $out ramp.sp] w]
puts -nonewline $f [deck_text "ramp.sp at $corner, seq_wake $view, ramp $tramp, record $tstop\
    (benches/ramp_long.tcl)" $header [file join $out cells.spice] {} [split $body \n]]
close $f

# 3. The run, timed, and its record measured.
puts "== ngspice ramp.sp ($view, $corner, ramp $tramp, record $tstop)"
set t0 [clock milliseconds]
if {[catch {run_ngspice $out ramp.sp} text]} {
    fail $text
}
set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
set names {t_from_us t_bias_ok_us vdda_bias_ok_v bias_ok_rises t_release_us t_ready_us
           t_settle_us rst_low_v_max ready_high_v_max ready_rises ready_margin_us}
if {[catch {run_measure $root ramp.tcl $names raw=[file join $out ramp.raw] vdda=vdda rst=rst \
        ready=ready bias_ok=xdut.bias_ok tails=vt1#branch,vt2#branch,vt3#branch,vt4#branch} figs]} {
    fail $figs
}
set lines [list "# benches/ramp_long.tcl view=$view corner=$corner tramp=$tramp tstop=$tstop"]
dict for {name value} $figs {
    lappend lines "$name = $value"
}
lappend lines [format "wall_s = %.0f" $wall]
set f [open [file join $out figures.txt] w]
puts $f [join $lines \n]
close $f
puts [join [lrange $lines 1 end] \n]
