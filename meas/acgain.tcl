# acgain.tcl: pass-band gain and -3 dB corner of a differential .ac sweep, and its table.
#
#   tclsh meas/acgain.tcl raw=FILE inp=VEC inn=VEC outp=VEC outn=VEC [table=FILE]
#       [drop_db=3.0103] [plot=NAME|INDEX]
#
# H = (outp - outn)/(inp - inn) at each swept frequency. h0_db is |H| at the lowest
# frequency, in dB; fc_hz is the first frequency above it at which |H| has fallen drop_db
# below h0_db (linear in dB against log frequency between the two points beside it). A
# sweep that never falls that far, or starts at or below zero hertz, is an error.
# table= writes "frequency_hz gain_db phase_deg" a line a point (the phase unwrapped from
# the lowest frequency), for a plot script (benches/plots/plots.tcl).
#
# Prints: h0_db, fc_hz.

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require tunella::meas
namespace path ::tunella::meas

main [info script] {
    set arg [parse_args $argv {raw inp inn outp outn} {table "" drop_db 3.0103 plot ""}]
    set drop [number [dict get $arg drop_db] drop_db]
    if {!($drop > 0)} {
        error "drop_db must be positive"
    }
    set names [lmap key {outp outn inp inn} {dict get $arg $key}]
    set plot [find_plot [raw_read [dict get $arg raw]] -select [dict get $arg plot] \
                  -vectors $names -complex 1 -scale frequency]
    foreach key {outp outn inp inn} {
        set v($key) [vector $plot [dict get $arg $key]]
    }
    set f [scale $plot]
    if {[llength $f] < 2} {
        error "the sweep has fewer than two points"
    }
    if {!([lindex $f 0] > 0)} {
        error "the sweep starts at [lindex $f 0] Hz: not above zero"
    }
    set h [lmap op $v(outp) on $v(outn) ip $v(inp) in $v(inn) {
        cdiv [csub $op $on] [csub $ip $in]
    }]
    set gdb [lmap z $h {db [cabs $z]}]
    set h0 [lindex $gdb 0]
    set fc [corner_freq $f $gdb $drop line]
    if {[dict get $arg table] ne ""} {
        set lines [list "# frequency_hz gain_db phase_deg (meas/acgain.tcl, [file tail [dict get $arg raw]])"]
        set pi [expr {acos(-1.0)}]
        set last ""
        foreach x $f g $gdb z $h {
            set p [expr {[carg $z] * 180.0 / $pi}]
            if {$last ne ""} {
                set p [expr {$p - 360.0 * round(($p - $last) / 360.0)}]
            }
            set last $p
            lappend lines [format "%.7g %.6g %.6g" $x $g $p]
        }
        set chan [open [dict get $arg table] w]
        puts $chan [join $lines \n]
        close $chan
    }
    figure h0_db $h0 %.5g
    figure fc_hz $fc
}
