# ==============================================================================
# bba_gmr_extract.tcl   Flat extraction of the gm-R core's GDS
# ==============================================================================

# Capacitance only, as the sign-off extraction; the GDS is read back so that
# the netlist is that of the checked file
gds read bba_gmr.gds
load bba_gmr
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o bba_gmr.magic.spice
