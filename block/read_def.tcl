# read by def2gds.tcl and extract.tcl: the block's cells, the technology LEF and the routed DEF in Magic;
# the caller sets script (its name for messages) and labels (1 to name the nets as the DEF does)

proc fail {message} {
    puts stderr "$::script: $message"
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

# the technology LEF gives Magic the vias that the DEF names
lef read $tlef
foreach cell $cells {
    load $cell
}
if {$labels} {
    def read $def -labels
} else {
    def read $def
}
load delay_line
select top cell
