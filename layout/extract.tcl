# extract.tcl: the core's netlist with parasitic capacitance, as the benches simulate it.
#
#   (in build/layout, after layout/core.tcl)
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       layout/extract.tcl                      writes core_ext.spice (or $env(CORE_EXT))
#
# Magic extracts the drawn cell flat with every capacitance to substrate and between nets
# (cthresh 0, no resistance), as signoff's own extraction does, and merges parallel devices
# of one size into one instance with M = N (ext2spice merge conservative): the 144 fingers of
# M2 become one device of M = 144, as the schematic's one instance of m = 24 six-finger units,
# and the kit scales its mismatch by 1/sqrt(M W L) either way. Unmerged, the 368 devices of
# the drawn core made every bench several times slower than the 92 of the schematic.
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
ext2spice merge conservative
ext2spice -o [expr {[info exists env(CORE_EXT)] ? $env(CORE_EXT) : "core_ext.spice"}]
quit -noprompt
