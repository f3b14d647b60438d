# tempco.tcl: temperature coefficient of the corner frequency, box method.
#
#   tclsh meas/tempco.tcl fc=F0,F27,F70 [span=70]
#
# fc lists the corner frequency measured at each temperature (here 0, 27 and 70 C,
# typical process and supply); span is the temperature range in C.
#
# Prints: tc_ppm_per_c = (max - min) / (mean * span) * 1e6.

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require tunella::meas
namespace path ::tunella::meas

main [info script] {
    set arg [parse_args $argv {fc} {span 70}]
    set fc [numbers [dict get $arg fc] fc]
    foreach value $fc {
        if {!($value > 0)} {
            error "corner frequency $value is not positive"
        }
    }
    figure tc_ppm_per_c [tempco $fc [number [dict get $arg span] span]] %.5g
}
