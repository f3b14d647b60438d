# tunella::meas: the measurement library of Tunella's benches. Each ngspice deck writes
# a raw file; a script in meas/ reads it with these procs and prints its figures.
#   raw.tcl      ngspice raw files (binary and ASCII, real and complex, several plots)
#   signal.tcl   transient records: interpolation, resampling, single-bin DFT, settling
#   figures.tcl  tone gains, low-pass fit, HD3, noise, spur, phase margin, tempco,
#                the active supply current's sum
#   cli.tcl      key=value arguments, the READY window rule, printing figures

package require Tcl 8.6

namespace eval ::tunella::meas {
    variable dir [file dirname [file normalize [info script]]]
}

foreach part {raw signal figures cli} {
    source [file join $::tunella::meas::dir $part.tcl]
}
unset part

package provide tunella::meas 1.0
