# What the command-line scripts share: key=value arguments, the window rule of the
# whole-macro transients, and the figures.
#
# Figures go to stdout as "name = number", all at once and only when the whole
# measurement has succeeded. Notes go to stderr without '='. Any failure prints one
# line "error: SCRIPT: reason" on stderr and exits 1, with no figure printed.

namespace eval ::tunella::meas {
    variable figures {}
}

# SPICE-style number: 20e3, 20k, 50u, 1.2meg.
proc ::tunella::meas::number {text {what value}} {
    set t [string tolower [string trim $text]]
    if {[regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$} $t -> mant suffix]} {
        set mult [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} $suffix]
        return [expr {double($mant) * $mult}]
    }
    error "$what '$text' is not a number"
}

proc ::tunella::meas::numbers {text {what value}} {
    set out [lmap part [split $text ,] {number $part $what}]
    if {![llength $out]} {
        error "$what is empty"
    }
    return $out
}

# parse_args argv required optional -> dict. required: keys without a default;
# optional: dict of key default. Every argument is key=value; an unknown, repeated or
# missing key is an error.
proc ::tunella::meas::parse_args {argv required optional} {
    set given {}
    foreach arg $argv {
        if {![regexp {^([A-Za-z_]\w*)=(.*)$} $arg -> key value]} {
            error "argument '$arg' is not key=value"
        }
        if {$key ni $required && ![dict exists $optional $key]} {
            error "unknown key '$key' (keys: [join [concat $required [dict keys $optional]] {, }])"
        }
        if {[dict exists $given $key]} {
            error "key '$key' given twice"
        }
        if {$value eq ""} {
            error "key '$key' is empty"
        }
        dict set given $key $value
    }
    foreach key $required {
        if {![dict exists $given $key]} {
            error "missing key $key"
        }
    }
    return [dict merge $optional $given]
}

# Records a figure; printed by main only if the script succeeds.
proc ::tunella::meas::figure {name value {fmt %.7g}} {
    variable figures
    if {![regexp {^[A-Za-z_]\w*$} $name]} {
        error "figure name '$name' is not a word"
    }
    if {[catch {expr {$value * 0.0}}] || ![string is double -strict $value]} {
        error "figure $name is '$value': not a finite number"
    }
    if {[dict exists $figures $name]} {
        error "figure $name measured twice"
    }
    dict set figures $name [format $fmt $value]
}

proc ::tunella::meas::note {text} {
    puts stderr "note: [string map {= :} $text]"
}

# Runs a script's body; prints the figures, or one error line and exits 1.
proc ::tunella::meas::main {script body} {
    variable figures
    set figures {}
    if {[catch {uplevel #0 $body} message]} {
        set message [string map {\n " " = :} $message]
        puts stderr "error: [file tail $script]: $message"
        exit 1
    }
    if {![dict size $figures]} {
        puts stderr "error: [file tail $script]: no figure measured"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
    exit 0
}

# Label of a frequency for a figure name: 20000 -> 20k, 12500 -> 12p5k, 2e6 -> 2meg.
proc ::tunella::meas::freq_label {f} {
    foreach {div unit} {1e6 meg 1e3 k 1 ""} {
        if {$f >= $div} {
            set v [string trimright [string trimright [format %.6f [expr {$f / $div}]] 0] .]
            return "[string map {. p} $v]$unit"
        }
    }
    return [string map {. p} [format %g $f]]
}

# ---- whole-macro transients ------------------------------------------------------------

# READY rises at the first crossing of half its final level. It must start below and end
# at least ready_min volts above its first value. Returns the time.
proc ::tunella::meas::ready_time {t ready ready_min} {
    set low [lindex $ready 0]
    set high [lindex $ready end]
    if {!($high - $low >= $ready_min)} {
        error "READY never rises (it ends [format %.4g $high] V, [format %.4g [expr {$high - $low}]] V\
                above its start; at least $ready_min V is expected)"
    }
    set level [expr {0.5 * $high}]
    if {$low >= $level} {
        error "READY is already high at the start of the record"
    }
    set when [cross $t $ready $level rise]
    if {$when eq ""} {
        error "READY never crosses half its final level"
    }
    return $when
}

# The last `window` seconds of the record, which must start at or after READY + settle
# and during which READY stays high. Returns {t0 t1 t_ready}.
proc ::tunella::meas::ready_window {t ready window settle ready_min} {
    set t1 [lindex $t end]
    set t0 [expr {$t1 - $window}]
    check_window $t $t0 $t1 "the window (the last [Sec $window] s)"
    set when [ready_time $t $ready $ready_min]
    if {$when + $settle > $t0 + 1e-12} {
        error "the window starts at [Sec $t0] s, before READY ([Sec $when] s) plus\
                settle ([Sec $settle] s)"
    }
    lassign [window_range $t $ready $t0 $t1] lo hi
    if {$lo < 0.5 * [lindex $ready end]} {
        error "READY falls inside the window"
    }
    return [list $t0 $t1 $when]
}

# The integrators' release: RST's first fall through half its highest level after `after`
# (RST must rise and fall by at least ready_min volts after it). Returns {diff cm}: the
# steps of the differential output outp - outn and of the common mode (outp + outn)/2, each
# its mean over 0.2 to 0.7 us after the fall less its mean over the 0.5 us before, signed.
proc ::tunella::meas::release_step {t rst outp outn after ready_min} {
    set i0 [locate $t $after]
    set tail [lrange $rst $i0 end]
    set rhigh [tcl::mathfunc::max {*}$tail]
    if {!($rhigh - [tcl::mathfunc::min {*}$tail] >= $ready_min)} {
        error "RST never goes high and low after [Sec $after] s"
    }
    set fall [cross $t $rst [expr {0.5 * $rhigh}] fall $after]
    if {$fall eq ""} {
        error "RST never falls after [Sec $after] s"
    }
    set t0 [expr {$fall - 0.5e-6}]
    set t1 [expr {$fall + 0.7e-6}]
    check_window $t $t0 $t1 "the reset-step windows"
    set steps {}
    foreach y [list [vsub $outp $outn] [vavg $outp $outn]] {
        lappend steps [expr {[window_mean $t $y [expr {$fall + 0.2e-6}] $t1]
                             - [window_mean $t $y $t0 $fall]}]
    }
    return $steps
}

# Reads a raw file and the transient plot (scale time) that holds the named vectors;
# returns {plot t}.
proc ::tunella::meas::transient {path vectors {select ""}} {
    set plots [raw_read $path]
    set plot [find_plot $plots -select $select -vectors $vectors -complex 0 -scale time]
    set t [scale $plot]
    check_record $t $t "the transient in $path"
    return [list $plot $t]
}
