proc fail {message} {
    puts stderr "extract.tcl: $message"
    exit 1
}

if {![info exists ::env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set"
}
set tlef [file normalize $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef]
set dir build/block
if {[info exists ::env(BLOCK_DIR)] && $::env(BLOCK_DIR) ne ""} {
    set dir $::env(BLOCK_DIR)
}
set dir [file normalize $dir]
set def $dir/delay_line.def
set netlist $dir/delay_line.c.spice
set cells {tap dly_nand2_1 dly_inv_4 tdc_samp_dff_1 inv_1 fill_1 fill_4}

foreach path [list $tlef $def] {
    if {![file isfile $path]} {
        fail "no $path"
    }
}
foreach cell $cells {
    if {![file isfile cells/$cell/$cell.mag]} {
        fail "no cells/$cell/$cell.mag"
    }
    addpath [file normalize cells/$cell]
}

# Magic writes an .ext file for every cell into the working folder, so it works in a folder of its own
file mkdir $dir/extract
cd $dir/extract
file delete $netlist

lef read $tlef
foreach cell $cells {
    load $cell
}
# -labels names the nets as the DEF does (T[0] and so on)
def read $def -labels
load delay_line
select top cell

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
