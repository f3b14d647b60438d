# extract.tcl: the core's netlist with parasitic capacitance, as the benches simulate it.
#
#   (in build/layout, after layout/core.tcl)
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       layout/extract.tcl                      writes core_ext.spice (or $env(CORE_EXT))
#
# Magic extracts the drawn cell flat with every capacitance to substrate and between nets
# (cthresh 0, no resistance), as signoff's own extraction does. Then parallel devices of one
# model and size (the same gate, bulk and pair of source and drain nets) become one instance
# with m = N and the mean of their junction areas, so that the totals stay: the 144 fingers of
# M2 are one device of m = 144, as the schematic's one instance of m = 24 six-finger units,
# and the kit scales its mismatch by 1/sqrt(m W L) either way. Unmerged, the drawn core's 368
# devices made a core transient about 4 times slower than its 108; Magic's own merge
# (ext2spice merge) gave wrong tail currents in transient, so the merge is done here. Every
# instance, MOS or MIM, is numbered once (X1, X2, ...) in the order written.
crashbackups stop
drc off
load core
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o core_flat.spice

# SPICE number with a scale suffix
proc spice_num {t} {
    if {![regexp -nocase {^([-+0-9.e]+)(meg|[fpnumk])?$} $t -> v u]} {
        error "extract.tcl: '$t' is not a number"
    }
    return [expr {$v * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} \
                            [string tolower $u]]}]
}

# Reads Magic's flat netlist, merges parallel MOS devices, writes the result.
proc merge_parallel {in out} {
    set f [open $in r]
    set lines {}
    foreach line [split [read $f] \n] {
        if {[string match {+*} $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $f
    set order {}
    foreach line $lines {
        if {![regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\S+)\s+(.*)$} $line -> \
                  d g s b model rest]} {
            lappend order [list line $line]
            continue
        }
        set p [dict create as 0 ad 0 ps 0 pd 0 m 1]
        foreach {k v} [string map {= " "} $rest] {dict set p [string tolower $k] $v}
        set key [list $model $g $b [lsort [list $d $s]] [dict get $p w] [dict get $p l]]
        # junction areas of the terminal that comes first in the key, then of the other
        if {$d eq [lindex $key 3 0]} {
            set terms {ad pd as ps}
        } else {
            set terms {as ps ad pd}
        }
        if {![info exists sum($key)]} {
            lappend order [list dev $key]
            set sum($key) {0 0 0 0 0}
        }
        set new [list [expr {[lindex $sum($key) 0] + [dict get $p m]}]]
        foreach t $terms old [lrange $sum($key) 1 end] {
            lappend new [expr {$old + [spice_num [dict get $p $t]]}]
        }
        set sum($key) $new
    }
    # Magic writes the capacitors in an order, and each with its two nets in an order, that
    # change from one extraction to the next (its hash tables), and a sum of many parts can
    # differ in its seventh digit (VDDA to xref_vbp: 53.16147, 53.16148, 53.16149 fF); the
    # simulation's round-off follows the netlist, and the benches' Newton steps can fail on it
    # (docs/failures.md). So they are written canonically: each value to six digits, the two
    # nets sorted, the capacitors sorted by nets and value and renumbered, where the first was.
    set caps {}
    set kept {}
    foreach item $order {
        lassign $item kind v
        if {$kind eq "line" && [regexp {^C\S+\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $v -> n1 n2 c]} {
            if {![llength $caps]} { lappend kept [list caps {}] }
            lappend caps [list {*}[lsort [list $n1 $n2]] $c]
            continue
        }
        lappend kept $item
    }
    set order $kept
    set f [open $out w]
    set k 0
    foreach item $order {
        lassign $item kind v
        if {$kind eq "caps"} {
            set j 0
            set caps [lmap c $caps {lreplace $c 2 2 [spice_num [lindex $c 2]]}]
            # lsort is stable: by value, then the second net, then the first
            foreach cap [lsort -index 0 [lsort -index 1 [lsort -index 2 -real $caps]]] {
                puts $f [format "C%d %s %s %.6g" $j {*}$cap]
                incr j
            }
            continue
        }
        if {$kind eq "line"} {
            # every other instance (the MIMs) takes the same numbering as the MOS devices, so
            # that no two instances share a name (review of the signed-off macro, RV-13)
            if {[regexp {^X\S+(\s.*)$} $v -> rest]} {
                set v "X[incr k]$rest"
            }
            puts $f $v
            continue
        }
        lassign $v model g b ds w l
        lassign $sum($v) n a1 p1 a2 p2
        puts $f [format "X%d %s %s %s %s %s ad=%.5g pd=%.5g as=%.5g ps=%.5g w=%s l=%s m=%d" \
                     [incr k] [lindex $ds 0] $g [lindex $ds 1] $b $model [expr {$a1 / $n}] \
                     [expr {$p1 / $n}] [expr {$a2 / $n}] [expr {$p2 / $n}] $w $l $n]
    }
    close $f
}

merge_parallel core_flat.spice [expr {[info exists env(CORE_EXT)] ? $env(CORE_EXT) : "core_ext.spice"}]
quit -noprompt
