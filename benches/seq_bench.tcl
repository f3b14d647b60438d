# seq_bench.tcl: the wake-up sequencer's self-checking bench, a command bench of signoff.
#
#   tclsh benches/seq_bench.tcl     (run by signoff, with SIGNOFF_HEADER and SIGNOFF_DIR set;
#                                    from the project's root)
#
# Writes one deck in SIGNOFF_DIR: the header (the kit's models, for the filter's cap_cmim;
# the OSDI model gm_va comes in through the configuration's [spice] osdi) and
# benches/seq_bench.sp with its .include files read in, and runs it in ngspice: seq_wake in
# Icarus through d_cosim (build/seq_wake.vvp, `make seq`) around the model filter
# (build/gm_va.osdi, `make model`). meas/seq_bench.tcl then checks the record: the counts,
# the output settled at READY, EN dropped mid-count, BIAS_OK lost and regained, the clock
# stopped and restarted. Prints each check's result and `failures = N`. An ngspice error, or
# a record that the checks cannot read, ends the command with a non-zero exit and no count.

set root [pwd]
foreach name {SIGNOFF_HEADER SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts stderr "error: seq_bench.tcl: $name is not set (run it through signoff)"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
foreach need {build/seq_wake.vvp build/gm_va.osdi} {
    if {![file exists [file join $root $need]]} {
        puts stderr "error: seq_bench.tcl: $need is missing (make seq model)"
        exit 1
    }
}

proc slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# The deck's lines with the project's .include files read in (paths relative to the file
# that includes them), its title and .end dropped, and $ROOT made the project's root.
proc flatten {path {top 1}} {
    global root
    set out {}
    set lines [split [string map [list {$ROOT} $root] [slurp $path]] \n]
    if {$top} {
        set lines [lrange $lines 1 end]
    }
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            lappend out {*}[flatten [file normalize [file join [file dirname $path] $name]] 0]
        } elseif {![regexp -nocase {^\s*\.end\s*$} $line]} {
            lappend out $line
        }
    }
    return $out
}

set header [slurp $env(SIGNOFF_HEADER)]
set body [join [flatten [file join $root benches seq_bench.sp]] \n]
# ngspice lowers the case of a path in sim_args: give Icarus a link in the run's folder
set n [regsub -all {sim_args=\["[^"]*/build/seq_wake.vvp"\]} $body {sim_args=["./seq_wake.vvp"]} body]
if {$n != 1} {
    puts stderr "error: seq_bench.tcl: the deck names build/seq_wake.vvp $n times, not once"
    exit 1
}
file mkdir $dir
set vvp [file join $dir seq_wake.vvp]
file delete $vvp [file join $dir seq_bench.raw]
file link -symbolic $vvp [file join $root build seq_wake.vvp]
set f [open [file join $dir seq_bench.cir] w]
puts $f "* seq_bench: the sequencer around the macro's model\n$header\n$body\n.end"
close $f

set log [file join $dir run.log]
set code [catch {exec sh -c "cd '$dir' && ngspice -b seq_bench.cir > run.log 2>&1"} msg]
set text [slurp $log]
if {$code || [regexp -line {^\s*(Error|ERROR|Fatal)\b.*|Timestep too small.*|simulation\(s\) aborted|time reversal.*} $text bad]} {
    puts stderr "error: seq_bench.tcl: ngspice: [string trim [expr {$code ? $msg : $bad}]]; see $log"
    exit 1
}

if {[catch {exec tclsh [file join $root meas seq_bench.tcl] raw=[file join $dir seq_bench.raw] \
        clk=clk en=en bias_ok=bias_ok rst=rst_int ready=ready outp=outp outn=outn 2>@1} out]} {
    puts stderr "error: seq_bench.tcl: the checks: [string trim $out]"
    exit 1
}
puts $out
