# What a command bench needs to run ngspice decks and read what they print (benches/model.tcl).
# Sourced after the package tunella::meas, into the same namespace.
#
#   flatten_deck   a deck's lines with the project's .include files read in
#   deck_text      a whole deck: title, header, netlist, parameters and a flattened body
#   log_errors     the lines of an ngspice log that void its results
#   run_ngspice    one ngspice run of a deck in its folder, its log checked
#   read_figures   the figures "name = number" that a measurement script printed
#   run_measure    a script of meas/ run on a record, its figures read
#   summary_figure a figure of the summary line that `signoff sim` prints
#   missing_cells  the subcircuits that a netlist calls and that no file at hand defines
#   require_env    the environment that signoff gives a command bench
#   icarus_local   a deck's d_cosim run from a link to seq_wake.vvp in the run's folder
#   run_ngspice_side_by_side  several decks run at once, their logs checked
#   signoff_sim    a bench run at tt by `signoff sim`, its folder

namespace eval ::tunella::meas {}

proc ::tunella::meas::Slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# flatten_deck path root ?top? -> list of lines: the deck with every .include read in
# (a relative path is taken from the folder of the file that includes it), $ROOT made root,
# and the top file's title line and any .end dropped. A missing include is an error.
proc ::tunella::meas::flatten_deck {path root {top 1}} {
    if {![file readable $path]} {
        error "flatten_deck: can't read $path"
    }
    set out {}
    set lines [split [string map [list {$ROOT} $root] [Slurp $path]] \n]
    if {$top} {
        set lines [lrange $lines 1 end]
    }
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set inc [file normalize [file join [file dirname $path] $name]]
            lappend out {*}[flatten_deck $inc $root 0]
        } elseif {![regexp -nocase {^\s*\.end\s*$} $line]} {
            lappend out $line
        }
    }
    return $out
}

# deck_text title header netlist params body -> the text of a deck: the title line, the
# header's text, an .include of the netlist (none if ""), one .param line for each key of
# the dict params (7 digits) and the body's lines, then .end.
proc ::tunella::meas::deck_text {title header netlist params body} {
    set text "* $title\n$header"
    if {![string match *\n $text]} {
        append text \n
    }
    if {$netlist ne ""} {
        append text ".include $netlist\n"
    }
    dict for {key value} $params {
        append text ".param $key=[format %.7g $value]\n"
    }
    return "$text[join $body \n]\n.end\n"
}

# log_errors text -> the lines (trimmed) of an ngspice log that make its results worthless:
# errors, fatal messages, aborted or stalled runs, unknown commands, vectors or parameters,
# missing files and subcircuit calls that do not fit.
proc ::tunella::meas::log_errors {text} {
    set bad {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]
            || [regexp {Timestep too small|simulation\(s\) aborted|interrupted due to error} $line]
            || [regexp -nocase {no such (command|vector|plot)|undefined parameter|unable to open} $line]
            || [regexp -nocase {too (few|many) parameters for subcircuit|is not a valid .* line} $line]
            || [regexp -nocase {^\s*(doAnalyses|run simulation)\(s\)? .*(fail|abort)} $line]} {
            lappend bad [string trim $line]
        }
    }
    return $bad
}

# run_ngspice folder deck -> the log's text: ngspice -b DECK in FOLDER (its log DECK's
# name .log beside it, stdout and stderr), which must exit 0 and log no error line.
proc ::tunella::meas::run_ngspice {folder deck} {
    set log [file join $folder [file rootname $deck].log]
    set code [catch {exec sh -c "cd '$folder' && exec ngspice -b '$deck' > '$log' 2>&1"}]
    if {![file exists $log]} {
        error "ngspice, $deck: no log (see $folder)"
    }
    set text [Slurp $log]
    set bad [log_errors $text]
    if {$code || [llength $bad]} {
        error "ngspice, $deck: [expr {[llength $bad] ? [lindex $bad 0] : {a non-zero exit}}]; see $log"
    }
    return $text
}

# read_figures text names -> dict name value: the lines "name = number" of a measurement
# script's output, which must hold each of names once, as a finite number.
proc ::tunella::meas::read_figures {text names} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict lappend found $name $value
        }
    }
    set out {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no figure $name in the output"
        }
        set values [dict get $found $name]
        if {[llength $values] != 1} {
            error "figure $name printed [llength $values] times"
        }
        set value [lindex $values 0]
        if {![string is double -strict $value] || [catch {expr {$value * 0.0}}]} {
            error "figure $name is '$value': not a finite number"
        }
        dict set out $name $value
    }
    return $out
}

# run_measure root script names args -> dict: tclsh ROOT/meas/SCRIPT ARGS, which must exit 0
# and print each of names once (read_figures).
proc ::tunella::meas::run_measure {root script names args} {
    if {[catch {exec tclsh [file join $root meas $script] {*}$args 2>@1} out]} {
        error "meas/$script: [string trim $out]"
    }
    if {[catch {read_figures $out $names} figs]} {
        error "meas/$script: $figs"
    }
    return $figs
}

# summary_figure text name -> the number NAME=NUMBER in the summary that `signoff sim`
# prints for a run ("bench corner: a=1, b=2.5e-3, ..."), which must be there.
proc ::tunella::meas::summary_figure {text name} {
    if {![regexp "(?:^|\[ ,:\])$name=(\[-+0-9.eE\]+)(?:,|\\s|$)" $text -> value]
        || ![string is double -strict $value]} {
        error "signoff sim printed no figure $name"
    }
    return $value
}

# missing_cells netlist cells -> the subcircuits that the text NETLIST instantiates (its X
# lines' last word) and that neither it nor the text CELLS defines (.subckt), sorted once
# each: what a deck that includes both would lack.
proc ::tunella::meas::missing_cells {netlist cells} {
    set defined {}
    foreach line [split "$netlist\n$cells" \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            dict set defined [string tolower $name] 1
        }
    }
    set missing {}
    foreach line [split $netlist \n] {
        if {[regexp -nocase {^\s*x\S*\s.*\s(\S+)\s*$} $line -> name]
            && ![string match *=* $name]
            && ![dict exists $defined [string tolower $name]]} {
            dict set missing $name 1
        }
    }
    return [lsort [dict keys $missing]]
}

# require_env script names: each environment variable of NAMES is set, as signoff sets them for
# a command bench; else one error line that names SCRIPT, and exit 1.
proc ::tunella::meas::require_env {script names} {
    foreach name $names {
        if {![info exists ::env($name)]} {
            puts stderr "error: $script: $name is not set (run it through signoff)"
            exit 1
        }
    }
}

# icarus_local text folder root -> TEXT with d_cosim's path to ROOT/build/seq_wake.vvp made
# ./seq_wake.vvp, and a link of that name to it made in FOLDER: ngspice lowers the case of a
# path in sim_args.
proc ::tunella::meas::icarus_local {text folder root} {
    set link [file join $folder seq_wake.vvp]
    file delete $link
    file link -symbolic $link [file join $root build seq_wake.vvp]
    return [regsub -all {sim_args=\["[^"]*/build/seq_wake.vvp"\]} $text {sim_args=["./seq_wake.vvp"]}]
}

# run_ngspice_side_by_side runs -> the logs' texts, in order: RUNS is a list of {folder deck};
# ngspice -b DECK runs in each FOLDER at once (one process each), its log run.log and its exit
# status in the file status beside it. A run that left no status, exited non-zero or logged
# an error line is an error naming its deck and folder.
proc ::tunella::meas::run_ngspice_side_by_side {runs} {
    set jobs {}
    foreach run $runs {
        lassign $run folder deck
        file delete [file join $folder status]
        lappend jobs "(cd '$folder' && ngspice -b '$deck' > run.log 2>&1; echo \$? > status) &"
    }
    exec sh -c "[join $jobs { }] wait"
    set texts {}
    foreach run $runs {
        lassign $run folder deck
        set log [file join $folder run.log]
        if {![file exists [file join $folder status]]} {
            error "ngspice, $deck: the run left no exit status; see $log"
        }
        set text [Slurp $log]
        set code [string trim [Slurp [file join $folder status]]]
        set bad [log_errors $text]
        if {$code != 0 || [llength $bad]} {
            error "ngspice, $deck: [expr {$code != 0 ? "exit $code" : [lindex $bad 0]}]; see $log"
        }
        lappend texts $text
    }
    return $texts
}

# signoff_sim root config bench ?corner? ?out? -> {folder summary}: signoff sim CONFIG BENCH
# at CORNER (tt; no mismatch samples), its summary printed; the folder of its runs is OUT
# (signoff's --out) when given, else ROOT/build/signoff/NAME.sim.BENCH, and must exist. A
# failed run is an error.
proc ::tunella::meas::signoff_sim {root config bench {corner tt} {out ""}} {
    puts "== signoff sim $config $bench --corner $corner"
    set cmd [list signoff sim $config $bench --corner $corner --samples 0]
    if {$out ne ""} {
        lappend cmd --out $out
    }
    if {[catch {exec {*}$cmd 2>@1} text]} {
        puts $text
        error "signoff sim $bench failed at $corner"
    }
    puts $text
    set folder $out
    if {$folder eq ""} {
        set folder [file join $root build signoff [file rootname [file tail $config]].sim.$bench]
    }
    if {![file isdirectory $folder]} {
        error "signoff sim left no folder $folder"
    }
    return [list $folder $text]
}
