# ==============================================================================
# extract.tcl   Flat extraction of a leaf's GDS
# ==============================================================================

# The Makefile sets cell. Capacitance only, as the sign-off extraction; the GDS
# is read back so that the netlist is that of the checked file.
gds read $cell.gds
load $cell
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $cell.magic.spice
