# tempco.tcl: corner-frequency temperature coefficient, a command bench of signoff.
#
#   tclsh benches/tempco.tcl        (run by signoff, with SIGNOFF_HEADER, SIGNOFF_NETLIST
#                                    and SIGNOFF_DIR set; from the project's root)
#
# Runs the corner bench (benches/corner.sp, whole macro in transient) at 0, 27 and 70 C
# with the corner's models, supply and netlist, the three ngspice runs side by side (three
# processes, one thread each: review of the first cut, RV-7), measures each fc with
# meas/corner.tcl and the box-method coefficient with meas/tempco.tcl:
# tc_ppm_per_c = (max - min)/(mean x 70 C). Prints fc_0c_hz, fc_27c_hz, fc_70c_hz and
# tc_ppm_per_c. Any ngspice error, or a measurement that fails, ends the command with a
# non-zero exit and no coefficient.

set root [pwd]
lappend auto_path [file join $root meas lib]
package require tunella::meas
source [file join $root meas lib runs.tcl]
namespace path ::tunella::meas
require_env tempco.tcl {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
set dir $env(SIGNOFF_DIR)

set header [Slurp $env(SIGNOFF_HEADER)]
set deck [join [flatten_deck [file join $root benches corner.sp] $root] \n]

# One folder and deck a temperature, then the three runs at once.
set temps {0 27 70}
set runs {}
foreach temp $temps {
    set run [file join $dir t$temp]
    file mkdir $run
    set body [icarus_local $deck $run $root]
    if {![regsub -line {^\.temp .*$} $header ".temp $temp" text]} {
        puts stderr "error: tempco.tcl: the header sets no .temp"
        exit 1
    }
    set f [open [file join $run corner.sp] w]
    puts $f "* corner at $temp C for the tempco bench\n$text.include $env(SIGNOFF_NETLIST)\n$body\n.end"
    close $f
    lappend runs [list $run corner.sp]
}
if {[catch {run_ngspice_side_by_side $runs} message]} {
    puts stderr "error: tempco.tcl: $message"
    exit 1
}

set fcs {}
foreach temp $temps {
    set run [file join $dir t$temp]
    set code [catch {exec tclsh [file join $root meas corner.tcl] raw=[file join $run corner.raw] \
        inp=inp inn=inn outp=outp outn=outn ready=ready 2>@1} out]
    if {$code || ![regexp -line {^fc_hz = (\S+)$} $out -> fc]} {
        puts stderr "error: tempco.tcl: no fc at $temp C: [string trim $out]"
        exit 1
    }
    puts "fc_${temp}c_hz = $fc"
    lappend fcs $fc
}
if {[catch {exec tclsh [file join $root meas tempco.tcl] fc=[join $fcs ,] span=70 2>@1} out]} {
    puts stderr "error: tempco.tcl: [string trim $out]"
    exit 1
}
puts $out
