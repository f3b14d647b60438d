#!/usr/bin/env tclsh
# Gate-level Verilog (from flow/synth.tcl, or the routed netlist from
# flow/seq_flow.tcl) to a SPICE subcircuit on the kit's standard cells.
#
#   tclsh flow/v2spice.tcl ?gates.v? ?gates.spice? ?origin?
#
# Defaults: build/seq_wake_gates.v -> build/seq_wake_gates.spice (from the
# project root); origin, the script that wrote gates.v, is named in the
# header (default flow/synth.tcl; the routed netlist's is flow/seq_flow.tcl).
# Each X line lists its nets in the pin order of the cell's .subckt line in
# the kit's stdcell SPICE, matched by pin name. An unknown
# cell, an unknown or missing input pin, a constant or an unsupported
# statement stops the script with a message and exit code 1. The output
# does not include the kit's cells: whoever simulates it supplies them.

set root [file normalize [file join [file dirname [info script]] ..]]
set top  seq_wake
# The block's SPICE interface: supplies first, then the Verilog ports by
# their upper-case names.
set iface {VDD VSS CLK EN BIAS_OK RST_INT READY CLK_EN}
set supplies {VDD VSS}

proc fail {msg} {
    puts stderr "v2spice: $msg"
    exit 1
}

set vin  [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build ${top}_gates.v]}]
set sout [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root build ${top}_gates.spice]}]
set origin [expr {[llength $argv] > 2 ? [lindex $argv 2] : "flow/synth.tcl"}]
if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set kit_spice [file join $kit spice sg13g2_stdcell.spice]
set kit_lib   [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]

proc slurp {path} {
    if {[catch {open $path r} f]} { fail "cannot read $path" }
    set t [read $f]
    close $f
    return $t
}

# --- Kit cells: pin order from the SPICE .subckt lines (with + lines). ----
set pins [dict create]
set text [string map {"\r" ""} [slurp $kit_spice]]
regsub -all {\n\+} $text { } text
foreach line [split $text \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest]} {
        set plist {}
        foreach p $rest {
            if {[string first = $p] >= 0} break    ;# parameters end the pins
            lappend plist [string toupper $p]
        }
        dict set pins $cell $plist
    }
}
if {[dict size $pins] == 0} { fail "no .subckt found in $kit_spice" }

# --- Pin directions from the liberty file, to judge unconnected pins. ----
set dirs [dict create]
set cell ""
set pin ""
foreach line [split [slurp $kit_lib] \n] {
    if {[regexp {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)} $line -> cell]} {
        set pin ""
    } elseif {[regexp {^\s*pin\s*\(\s*"?([^")]+)"?\s*\)} $line -> pin]} {
    } elseif {$pin ne "" && [regexp {^\s*direction\s*:\s*"?(\w+)} $line -> d]} {
        dict set dirs $cell [string toupper $pin] $d
        set pin ""
    }
}

# --- Verilog: strip comments and attributes, split into statements. ------
set v [slurp $vin]
regsub -all {/\*.*?\*/} $v { } v
regsub -all {\(\*.*?\*\)} $v { } v
regsub -all {//[^\n]*} $v { } v
# Escaped identifiers (\name ) become plain tokens; [ ] are made SPICE-safe.
proc net_name {tok} {
    set tok [string trim $tok]
    if {[string index $tok 0] eq "\\"} { set tok [string range $tok 1 end] }
    return [string map {[ _ ] _ . _ : _ $ _} $tok]
}
# Protect escaped identifiers (they may hold ; , ( ) and end at white space).
set prot [dict create]
set k 0
while {[regexp -indices {\\\S+} $v span]} {
    lassign $span a b
    set key "@ESC[incr k]@"
    dict set prot $key [string range $v [expr {$a + 1}] $b]
    set v [string replace $v $a $b $key]
}
proc unprot {tok} {
    global prot
    foreach key [regexp -all -inline {@ESC[0-9]+@} $tok] {
        set tok [string map [list $key [dict get $prot $key]] $tok]
    }
    return [net_name $tok]
}

set modports {}
set insts {}
set alias [dict create]
set found 0
foreach stmt [split $v ";"] {
    set s [string trim [regsub -all {\s+} $stmt { }]]
    if {$s eq "" || $s eq "endmodule"} continue
    if {[regexp {^endmodule\s*(.*)$} $s -> s]} {
        if {$s eq ""} continue
    }
    if {[regexp {^module\s+(\S+)\s*\((.*)\)$} $s -> name plist]} {
        if {$name ne $top} { fail "module $name found, expected $top" }
        set found 1
        foreach p [split $plist ,] { lappend modports [unprot $p] }
    } elseif {[regexp {^(input|output|inout|wire)\M} $s]} {
        if {[regexp {\[} [regsub -all {@ESC[0-9]+@} $s {}]]} {
            fail "vector declaration not supported (run splitnets): $s"
        }
    } elseif {[regexp {^assign\s+(\S+)\s*=\s*(\S+)$} $s -> lhs rhs]} {
        if {[regexp {^[0-9]*'} $rhs]} { fail "constant assign not supported (use tie cells): $s" }
        dict set alias [unprot $lhs] [unprot $rhs]
    } elseif {[regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $s -> cname iname conns]} {
        if {![dict exists $pins $cname]} { fail "unknown cell $cname (instance [unprot $iname]) in $vin" }
        set cmap [dict create]
        foreach c [regexp -all -inline {\.\w+\s*\([^()]*\)} $conns] {
            regexp {\.(\w+)\s*\(([^()]*)\)} $c -> p n
            set p [string toupper $p]
            set n [string trim $n]
            if {$p ni [dict get $pins $cname]} { fail "cell $cname has no pin $p (instance [unprot $iname])" }
            if {[regexp {^[0-9]*'} $n]} { fail "constant on $cname.$p (instance [unprot $iname]): use tie cells" }
            if {$n ne ""} { dict set cmap $p [unprot $n] }
        }
        lappend insts [list [unprot $iname] $cname $cmap]
    } else {
        fail "unsupported statement: $s"
    }
}
if {!$found} { fail "module $top not found in $vin" }

# --- Ports: each Verilog port is an interface pin of the same name. ------
set portnet [dict create]
foreach p $modports {
    set P [string toupper $p]
    if {$P ni $iface || $P in $supplies} { fail "Verilog port $p is not in the interface ($iface)" }
    dict set portnet $p $P
}
foreach P $iface {
    if {$P ni $supplies && $P ni [dict values $portnet]} { fail "interface pin $P has no Verilog port" }
}

# Resolve a net through assigns, then to its SPICE name.
proc resolve {n} {
    global alias portnet
    set seen {}
    while {[dict exists $alias $n]} {
        if {$n in $seen} { fail "assign loop at $n" }
        lappend seen $n
        set m [dict get $alias $n]
        if {[dict exists $portnet $n] && [dict exists $portnet $m]} {
            fail "ports $n and $m are joined by an assign (insert a buffer)"
        }
        if {[dict exists $portnet $n]} { return [dict get $portnet $n] }
        set n $m
    }
    if {[dict exists $portnet $n]} { return [dict get $portnet $n] }
    # An internal name must not meet a port or supply (SPICE ignores case).
    if {[string toupper $n] in $::iface} { return "n_$n" }
    return $n
}
# A port assigned from an internal net: that net takes the port's name.
dict for {lhs rhs} $alias {
    if {[dict exists $portnet $lhs] && ![dict exists $portnet $rhs]} {
        dict set alias $rhs $lhs
        dict unset alias $lhs
    }
}

# --- Write. ---------------------------------------------------------------
set out {}
lappend out "* Generated by flow/v2spice.tcl from [file tail $vin] ($origin); do not edit."
lappend out "* $top at gate level on the IHP SG13G2 stdcell cells; the kit's cell"
lappend out "* subcircuits are supplied by the simulating deck."
lappend out ".subckt $top $iface"
set count [dict create]
set nfloat 0
foreach i $insts {
    lassign $i iname cname cmap
    set nets {}
    foreach p [dict get $pins $cname] {
        if {$p in $supplies} {
            lappend nets $p
        } elseif {[dict exists $cmap $p]} {
            lappend nets [resolve [dict get $cmap $p]]
        } else {
            set d [expr {[dict exists $dirs $cname $p] ? [dict get $dirs $cname $p] : "unknown"}]
            if {$d ne "output"} { fail "pin $p ($d) of $cname (instance $iname) is not connected" }
            lappend nets "nc_[incr nfloat]"
        }
    }
    lappend out "X$iname [join $nets { }] $cname"
    dict incr count $cname
}
lappend out ".ends $top"
file mkdir [file dirname $sout]
set f [open $sout w]
puts $f [join $out \n]
close $f

set summary {}
dict for {c n} [lsort -stride 2 -index 0 $count] { lappend summary "$n $c" }
puts "v2spice: [llength $insts] cells -> $sout"
puts "v2spice: [join $summary {, }]"
