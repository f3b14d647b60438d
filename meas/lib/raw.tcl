# ngspice raw files: reading, plot selection, vector lookup.
#
# A raw file is one or more plots, each a text header and its values:
#   Title: / Date: / Plotname: / Flags: real|complex / No. Variables: / No. Points:
#   (Command:, Option:, Dimensions: are read and kept), then Variables: with one line
#   "index name type [attributes]" per vector, then Binary: or Values:.
# Binary values are little-endian doubles, point by point, vector by vector; a complex
# plot stores each value as two doubles (real, imaginary). ASCII values are, for each
# point, its index followed by one value per vector, "re,im" in a complex plot.
# ngspice appends plots to one file (set appendwrite, or -r with several analyses).
#
# The reader is strict: a plot whose data ends early (truncated), a header whose counts
# do not match its data (a lie), or any NaN or infinite value is an error, never a
# shorter or partial vector.

namespace eval ::tunella::meas {}

# raw_read path -> list of plots. A plot is a dict: title date plotname flags command
# complex (0|1) nvars npoints names types data (flat list, point by point; complex plots
# hold re and im of each value side by side), format (binary|ascii).
proc ::tunella::meas::raw_read {path} {
    if {![file exists $path]} {
        error "no raw file $path"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "raw file $path is not a readable file"
    }
    set chan [open $path rb]
    set data [read $chan]
    close $chan
    set len [string length $data]
    set pos 0
    set plots {}
    while 1 {
        set pos [SkipSpace $data $pos $len]
        if {$pos >= $len} break
        if {[string range $data $pos [expr {$pos + 5}]] ne "Title:"} {
            if {![llength $plots]} {
                error "raw file $path does not start with a Title: line"
            }
            error "raw file $path: data continues after plot [llength $plots]\
                    ([dict get [lindex $plots end] plotname]): its header's No. Points\
                    or No. Variables does not match its data"
        }
        lassign [ReadHeader $data $pos $len $path [llength $plots]] plot pos
        lassign [ReadValues $data $pos $len $path $plot] plot pos
        lappend plots $plot
    }
    if {![llength $plots]} {
        error "raw file $path is empty"
    }
    return $plots
}

proc ::tunella::meas::SkipSpace {data pos len} {
    while {$pos < $len && [string is space [string index $data $pos]]} {
        incr pos
    }
    return $pos
}

# Reads one header from pos (at "Title:") through its Binary: or Values: line.
proc ::tunella::meas::ReadHeader {data pos len path number} {
    set where "raw file $path, plot $number"
    set plot [dict create title "" date "" plotname "" flags "" command "" options {}]
    set seen {}
    while 1 {
        lassign [NextLine $data $pos $len] line pos
        if {$line eq "\0eof"} {
            error "$where: header is truncated (no Binary: or Values: line)"
        }
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            error "$where: header line '[Clip $line]' is not 'Key: value'"
        }
        set key [string tolower [string trim $key]]
        set value [string trim $value]
        switch -- $key {
            title - date - plotname - flags - command {
                dict set plot $key $value
            }
            option {
                dict lappend plot options $value
            }
            dimensions {
                dict set plot dimensions $value
            }
            "no. variables" - "no. points" {
                if {![string is entier -strict $value] || $value < 1} {
                    error "$where: $key '$value' is not a positive integer"
                }
                dict set plot [expr {$key eq "no. points" ? "npoints" : "nvars"}] $value
            }
            variables {
                foreach need {plotname flags "no. variables" "no. points"} {
                    if {$need ni $seen} {
                        error "$where: header has no [string totitle $need 0 0]: line before Variables:"
                    }
                }
                set nvars [dict get $plot nvars]
                set names {}
                set types {}
                set first $value
                for {set i 0} {$i < $nvars} {incr i} {
                    if {$i == 0 && $first ne ""} {
                        set vline $first
                    } else {
                        lassign [NextLine $data $pos $len] vline pos
                        if {$vline eq "\0eof"} {
                            error "$where: header is truncated in Variables:"
                        }
                    }
                    if {![regexp {^\s*(\d+)\s+(\S+)\s+(\S+)} $vline -> index name type]} {
                        error "$where: Variables: holds [llength $names] entries,\
                                No. Variables says $nvars"
                    }
                    if {$index != $i} {
                        error "$where: variable '$name' has index $index, expected $i"
                    }
                    lappend names $name
                    lappend types $type
                }
                dict set plot names $names
                dict set plot types $types
                # The next line must open the values.
                lassign [NextLine $data $pos $len] line pos
                if {$line eq "\0eof"} {
                    error "$where: header is truncated after Variables:"
                }
                set line [string trim $line]
                if {$line eq "Binary:"} {
                    dict set plot format binary
                } elseif {$line eq "Values:"} {
                    dict set plot format ascii
                } else {
                    error "$where: Variables: holds more entries than No. Variables ($nvars)"
                }
                set flags [string tolower [dict get $plot flags]]
                if {"complex" in $flags} {
                    dict set plot complex 1
                } elseif {"real" in $flags} {
                    dict set plot complex 0
                } else {
                    error "$where: Flags '[dict get $plot flags]' are neither real nor complex"
                }
                return [list $plot $pos]
            }
            binary - values {
                error "$where: [string totitle $key]: comes before Variables:"
            }
            default {
                # An unknown field is kept but not used.
                dict set plot $key $value
            }
        }
        lappend seen $key
    }
}

# Returns {line nextpos}; line is "\0eof" at the end of the data or in a last line
# that has no end (a header cut short).
proc ::tunella::meas::NextLine {data pos len} {
    set eol [string first "\n" $data $pos]
    if {$pos >= $len || $eol < 0} {
        return [list "\0eof" $len]
    }
    set line [string trimright [string range $data $pos [expr {$eol - 1}]] "\r"]
    return [list $line [expr {$eol + 1}]]
}

proc ::tunella::meas::Clip {text} {
    set text [regsub -all {[^\x20-\x7e]} $text ?]
    if {[string length $text] > 40} {
        set text "[string range $text 0 39]..."
    }
    return $text
}

proc ::tunella::meas::ReadValues {data pos len path plot} {
    set where "raw file $path, plot '[dict get $plot plotname]'"
    set nvars [dict get $plot nvars]
    set npoints [dict get $plot npoints]
    set per [expr {[dict get $plot complex] ? 2 * $nvars : $nvars}]
    if {[dict get $plot format] eq "binary"} {
        set need [expr {8 * $per * $npoints}]
        set have [expr {$len - $pos}]
        if {$have < $need} {
            set whole [expr {$have / (8 * $per)}]
            error "$where is truncated: No. Points says $npoints, the file holds $whole"
        }
        binary scan [string range $data $pos [expr {$pos + $need - 1}]] q* values
        incr pos $need
    } else {
        # The values run to the next plot's Title: line or the end of the file.
        set end [string first "\nTitle:" $data $pos]
        if {$end < 0} {
            set end $len
        }
        set tokens [regexp -all -inline {\S+} [string range $data $pos $end]]
        set pos $end
        set need [expr {($nvars + 1) * $npoints}]
        if {[llength $tokens] < $need} {
            set whole [expr {[llength $tokens] / ($nvars + 1)}]
            error "$where is truncated: No. Points says $npoints, the file holds $whole"
        }
        if {[llength $tokens] > $need} {
            error "$where holds more values than its header's No. Points ($npoints)\
                    and No. Variables ($nvars)"
        }
        set values {}
        set point 0
        set k 0
        foreach token $tokens {
            if {$k == 0} {
                if {$token ne $point} {
                    error "$where: point $point is labelled '[Clip $token]'"
                }
            } elseif {[dict get $plot complex]} {
                set parts [split $token ,]
                if {[llength $parts] != 2} {
                    error "$where: point $point holds '[Clip $token]', not re,im"
                }
                lappend values {*}$parts
            } else {
                lappend values $token
            }
            if {[incr k] > $nvars} {
                set k 0
                incr point
            }
        }
        # As numbers, the same as a binary file's.
        if {[catch {set values [lmap value $values {expr {double($value)}}]}]} {
            foreach value $values {
                if {[catch {expr {double($value) * 0.0}}]} {
                    error "$where holds the value '[Clip $value]': NaN, infinite or not a number"
                }
            }
        }
    }
    # One pass in C: a non-numeric value or a NaN raises an error, an infinity
    # makes the sum infinite.
    if {[catch {expr {[::tcl::mathop::+ {*}$values] * 0.0}}]} {
        foreach value $values {
            if {[catch {expr {$value * 0.0}}]} {
                error "$where holds the value '[Clip $value]': NaN, infinite or not a number"
            }
        }
        error "$where holds values too large to add up"
    }
    dict set plot data $values
    return [list $plot $pos]
}

# ---- plots and vectors --------------------------------------------------------------

# Canonical forms of a vector name, in the order they are tried:
# outp, v(outp); i(vx), vx#branch.
proc ::tunella::meas::NameForms {name} {
    set name [string tolower [string trim $name]]
    set forms [list $name]
    if {[regexp {^v\((.+)\)$} $name -> inner]} {
        lappend forms $inner
    } elseif {[regexp {^i\((.+)\)$} $name -> inner]} {
        lappend forms "$inner#branch"
    } elseif {[regexp {^(.+)#branch$} $name -> inner]} {
        lappend forms "i($inner)"
    } else {
        lappend forms "v($name)"
    }
    return $forms
}

# Index of a vector in a plot, or -1. Case-insensitive, tolerant of v()/i()/#branch.
proc ::tunella::meas::vector_index {plot name} {
    set names [string tolower [dict get $plot names]]
    foreach form [NameForms $name] {
        set i [lsearch -exact $names $form]
        if {$i >= 0} {
            return $i
        }
    }
    return -1
}

proc ::tunella::meas::has_vector {plot name} {
    return [expr {[vector_index $plot $name] >= 0}]
}

# Values of a vector: a list of numbers in a real plot, of {re im} pairs in a complex one.
proc ::tunella::meas::vector {plot name} {
    set i [vector_index $plot $name]
    if {$i < 0} {
        error "no vector '$name' in plot '[dict get $plot plotname]'\
                (it holds: [join [dict get $plot names] {, }])"
    }
    return [VectorAt $plot $i]
}

proc ::tunella::meas::VectorAt {plot i} {
    set nvars [dict get $plot nvars]
    set vars {}
    if {[dict get $plot complex]} {
        for {set j 0} {$j < $nvars} {incr j} {
            lappend vars r$j m$j
        }
        return [lmap $vars [dict get $plot data] "list \$r$i \$m$i"]
    }
    for {set j 0} {$j < $nvars} {incr j} {
        lappend vars v$j
    }
    return [lmap $vars [dict get $plot data] "set v$i"]
}

# The scale (first vector: time or frequency) as real numbers.
proc ::tunella::meas::scale {plot} {
    if {[dict get $plot complex]} {
        return [lmap pair [VectorAt $plot 0] {lindex $pair 0}]
    }
    return [VectorAt $plot 0]
}

proc ::tunella::meas::scale_name {plot} {
    return [string tolower [lindex [dict get $plot names] 0]]
}

# The real part of a vector: for a real plot, the vector itself.
proc ::tunella::meas::real_vector {plot name} {
    set v [vector $plot $name]
    if {[dict get $plot complex]} {
        return [lmap pair $v {lindex $pair 0}]
    }
    return $v
}

# find_plot plots ?-select WHICH? ?-vectors NAMES? ?-complex 0|1? ?-scale NAME?
# WHICH is an index (0 = first plot in the file) or text that the Plotname or Title
# contains (case-insensitive; of several, the last). Without -select: the last plot
# that holds every named vector and fits -complex and -scale.
proc ::tunella::meas::find_plot {plots args} {
    set opts [dict merge {-select "" -vectors {} -complex "" -scale ""} $args]
    set select [dict get $opts -select]
    set candidates {}
    for {set i 0} {$i < [llength $plots]} {incr i} {
        set plot [lindex $plots $i]
        if {$select ne ""} {
            if {[string is entier -strict $select]} {
                if {$i != $select} continue
            } elseif {[string first [string tolower $select] \
                    [string tolower "[dict get $plot plotname]\n[dict get $plot title]"]] < 0} {
                continue
            }
        }
        lappend candidates $i
    }
    if {![llength $candidates]} {
        error "no plot '$select' in the raw file (plots: [PlotList $plots])"
    }
    set why ""
    foreach i [lreverse $candidates] {
        set plot [lindex $plots $i]
        set missing [lmap name [dict get $opts -vectors] {
            if {[has_vector $plot $name]} continue
            set name
        }]
        if {[dict get $opts -complex] ne "" && [dict get $plot complex] != [dict get $opts -complex]} {
            set why "it is [expr {[dict get $plot complex] ? {complex} : {real}}]"
        } elseif {[dict get $opts -scale] ne "" && [scale_name $plot] ne [dict get $opts -scale]} {
            set why "its scale is [scale_name $plot], not [dict get $opts -scale]"
        } elseif {[llength $missing]} {
            set why "it has no vector [join $missing {, }]"
        } else {
            return $plot
        }
        if {$select ne ""} {
            error "plot $i ([dict get $plot plotname]) does not serve: $why"
        }
    }
    set kind [expr {[dict get $opts -complex] eq "" ? "" :
                    [dict get $opts -complex] ? "complex " : "real "}]
    error "no ${kind}plot in the raw file holds [join [dict get $opts -vectors] {, }]\
            (plots: [PlotList $plots]; the last one: $why)"
}

proc ::tunella::meas::PlotList {plots} {
    set i 0
    return [join [lmap plot $plots {
        set text "$i [dict get $plot plotname]"
        incr i
        set text
    }] {, }]
}
