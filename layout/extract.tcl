# ============================================================================
# extract.tcl         capacitance extraction of a drawn cell, parallel
#                     fingers merged
# ============================================================================

# Magic reads build/layout/$CELL.gds, flattens it and extracts devices and
# coupling capacitance with no resistance, as the sign-off extraction does,
# but lets ext2spice merge parallel devices of equal size into one instance
# with M= (the kit's subcircuits pass m to the model's mult). A finger is then
# one device evaluation per group instead of one each: the sense amplifier
# goes from 273 MOS to 88, with the same nets and capacitors.
# layout/extracted.py then writes the netlist the benches simulate.

set cell    $::env(CELL)
set out_dir [file normalize [expr {[info exists ::env(EXTRACT_DIR)] ? $::env(EXTRACT_DIR) : "build/extracted"}]]
set gds     [file normalize [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]/$cell.gds]

crashbackups stop
drc off
file mkdir $out_dir
cd $out_dir

gds read $gds
if {[cellname list exists $cell] eq 0} { error "$cell was not read from $gds" }
load $cell
select top cell
expand
# labels of the device cells come along as x/terminal names: harmless, and
# the top cell's port and probe labels name their nets
flatten ${cell}_flat
load ${cell}_flat

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o ${cell}.raw.spice

puts "EXTRACTED $out_dir/${cell}.raw.spice"
quit -noprompt
