#!/usr/bin/env tclsh
# A schematic's picture for the docs:  tclsh cells/sch2png.tcl CELL.sch OUT.png ?WIDTH?
# from the project's root (the core's schematic names its blocks' symbols cells/NAME.sym).
#
# xschem exports the schematic as SVG (the kit's xschemrc, light colours), ImageMagick's
# convert makes the PNG (8-bit palette, WIDTH pixels wide, 1600 by default).
# Two things are done here that the plain `xschem --svg` export does not do:
#  - the area: without X, xschem fits its view to wires and symbols only, and the comment
#    texts beside them fall outside the picture; the area is taken from the file instead
#    (wires, symbols with a margin, and each text's extent at DejaVu Sans' metrics);
#  - the styles: xschem writes one CSS class a layer, which ImageMagick's own SVG renderer
#    fails on ("vector graphics nested too deeply") and leaves most of the drawing out; each
#    class is written into the elements as an inline style.
# Exits non-zero, saying why, when a step fails or the picture comes out empty.

proc die {msg} { puts stderr "sch2png: $msg"; exit 1 }
proc slurp {path} { set f [open $path r]; set t [read $f]; close $f; return $t }
proc spit {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }

if {[llength $argv] < 2 || [llength $argv] > 3} { die "usage: cells/sch2png.tcl CELL.sch OUT.png ?WIDTH?" }
lassign $argv sch png width
if {$width eq ""} { set width 1600 }
if {![string is integer -strict $width] || $width < 200} { die "width $width is not a pixel count" }
if {![file readable $sch]} { die "cannot read $sch" }
if {![info exists ::env(PDK_ROOT)]} { die "PDK_ROOT is not set" }
set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
if {![file readable $rc]} { die "the kit's xschemrc is not at $rc" }

# ---- the area ----------------------------------------------------------------------
# Text extent at size 1 in schematic units, as DejaVu Sans renders xschem's SVG text:
# about 29 units a character and 68 a line (measured on cells/gm_cell.sch).
set charw 29.0
set lineh 68.0
set margin 40.0
set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
proc grow {a b c d} {
    upvar x1 x1 y1 y1 x2 x2 y2 y2
    set x1 [expr {min($x1, $a, $c)}]; set x2 [expr {max($x2, $a, $c)}]
    set y1 [expr {min($y1, $b, $d)}]; set y2 [expr {max($y2, $b, $d)}]
}
set text [slurp $sch]
set n 0
foreach {- a b c d} [regexp -all -inline -line {^N (\S+) (\S+) (\S+) (\S+) } $text] {
    grow $a $b $c $d; incr n
}
foreach {- a b} [regexp -all -inline -line {^C \{[^\}]*\} (\S+) (\S+) } $text] {
    grow [expr {$a - $margin}] [expr {$b - $margin}] [expr {$a + $margin}] [expr {$b + $margin}]
    incr n
}
# T {text} x y rot flip xscale yscale {props}; the text may span lines.
set re "(?:^|\n)T \\{(\[^\\}\]*)\\} (\\S+) (\\S+) (\\S+) (\\S+) (\\S+) (\\S+) "
foreach {- body x y rot flip sx sy} [regexp -all -inline $re $text] {
    set lines [split $body \n]
    set cols 0
    foreach l $lines { set cols [expr {max($cols, [string length $l])}] }
    set w [expr {$cols * $charw * $sx}]
    set h [expr {[llength $lines] * $lineh * $sy}]
    if {$rot != 0 || $flip != 0} { die "text at $x $y is turned (rot $rot flip $flip): not handled" }
    grow $x $y [expr {$x + $w}] [expr {$y + $h}]
    incr n
}
if {$n == 0} { die "no wires, symbols or texts found in $sch" }
set x1 [expr {$x1 - $margin}]; set y1 [expr {$y1 - $margin}]
set x2 [expr {$x2 + $margin}]; set y2 [expr {$y2 + $margin}]
# SVG page in the area's proportions, 1 px a unit (the PNG is scaled afterwards)
set pw [expr {int($x2 - $x1)}]
set ph [expr {int($y2 - $y1)}]

# ---- SVG from xschem ---------------------------------------------------------------
set svg [file rootname $png].svg
file delete $svg
file mkdir [file join $::env(HOME) .xschem]
set cmd "xschem print svg [list [file normalize $svg]] $pw $ph $x1 $y1 $x2 $y2"
if {[catch {exec xschem -x -q --rcfile $rc \
        --tcl {set undo_type memory; set dark_colorscheme 0; set svg_font_name {DejaVu Sans}} \
        --command $cmd [file normalize $sch] 2>@1} out]} {
    die "xschem failed: $out"
}
if {![file exists $svg] || [file size $svg] == 0} { die "xschem wrote no $svg ($out)" }

# ---- inline styles -----------------------------------------------------------------
set t [slurp $svg]
set styles {}
foreach {- name body} [regexp -all -inline "\\.(l\[0-9\]+)\\{(\[^\\}\]*)\\}" $t] {
    dict set styles $name [regsub -all {\s+} [string trim $body] { }]
}
if {[dict size $styles] == 0} { die "no layer styles in $svg" }
regsub {<style type="text/css">.*?</style>} $t {} t
dict for {name body} $styles {
    # an element's own style follows the class's, as CSS applies it
    regsub -all "class=\"$name\" style=\"(\[^\"\]*)\"" $t "style=\"$body \\1\"" t
    set t [string map [list "class=\"$name\"" "style=\"$body\""] $t]
}
if {[string first {class="l} $t] >= 0} { die "a layer class was left in $svg" }
set isvg [file rootname $png].inline.svg
spit $isvg $t

# ---- PNG ---------------------------------------------------------------------------
# drawn at twice the final size, then scaled down (smoother lines and text)
set density [expr {max(96, int(ceil(192.0 * $width / $pw)))}]
if {[catch {exec convert -density $density -font DejaVu-Sans -background white -flatten $isvg \
        -resize ${width}x -colors 64 PNG8:$png 2>@1} out]} {
    die "convert failed: $out"
}
file delete $isvg $svg
if {![file exists $png] || [file size $png] == 0} { die "convert wrote no $png" }
if {[catch {exec identify -format {%w %h %k} $png} info]} { die "identify failed: $info" }
lassign $info w h colours
if {$colours < 3} { die "$png came out blank ($colours colours)" }
puts "sch2png: $png ${w}x$h, [file size $png] bytes, area $x1 $y1 $x2 $y2"
