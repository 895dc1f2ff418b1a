set script def2gds.tcl
set labels 0
source block/read_def.tcl

set gds $dir/delay_line.gds
gds write $gds
if {![file isfile $gds] || [file size $gds] == 0} {
    fail "Magic wrote nothing to $gds"
}
quit -noprompt
