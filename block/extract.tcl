set script extract.tcl
# -labels names the nets as the DEF does (T[0] and so on)
set labels 1
source block/read_def.tcl

set netlist $dir/delay_line.c.spice

# Magic writes an .ext file for every cell into the working folder, so it works in a folder of its own
file mkdir $dir/extract
cd $dir/extract
file delete $netlist

# the settings of sign-off's capacitance-only extraction of a cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o $netlist

if {![file isfile $netlist] || [file size $netlist] == 0} {
    fail "Magic wrote nothing to $netlist"
}
quit -noprompt
