# total of report_wire_length -file, or a "not counted" reason that the summary writes instead
proc wire_total {path} {
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle

    set total 0.0
    set nets 0
    foreach line $lines {
        if {[regexp {^drt: \S+ ([0-9.]+) \d+$} $line -> length]} {
            set total [expr {$total + $length}]
            incr nets
        } elseif {[string trim $line] ni {"" "tool net total_wl #pins"}} {
            return "not counted: unread line '$line' in [file tail $path]"
        }
    }
    if {$nets == 0} {
        return "not counted: no net in [file tail $path]"
    }
    return [format %.2f $total]
}
