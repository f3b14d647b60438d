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
# the output settled at READY, seq_wake's own clock stopped after READY (no runt pulse) and
# restarted by each reset, EN dropped with READY high and mid-count, BIAS_OK lost and
# regained with READY high, the clock stopped and restarted. Prints each check's result and `failures = N`. An ngspice error, or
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

lappend auto_path [file join $root meas lib]
package require tunella::meas
source [file join $root meas lib runs.tcl]
namespace path ::tunella::meas

set header [Slurp $env(SIGNOFF_HEADER)]
set body [join [flatten_deck [file join $root benches seq_bench.sp] $root] \n]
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
set text [Slurp $log]
set bad [concat [log_errors $text] [regexp -all -inline -line {time reversal.*} $text]]
if {$code || [llength $bad]} {
    puts stderr "error: seq_bench.tcl: ngspice: [string trim [expr {$code ? $msg : [lindex $bad 0]}]]; see $log"
    exit 1
}

if {[catch {exec tclsh [file join $root meas seq_bench.tcl] raw=[file join $dir seq_bench.raw] \
        clk=clk gated=clk_seq en=en bias_ok=bias_ok rst=rst_int ready=ready outp=outp outn=outn \
        2>@1} out]} {
    puts stderr "error: seq_bench.tcl: the checks: [string trim $out]"
    exit 1
}
puts $out
