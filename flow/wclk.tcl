# The cell that drives the WCLK port, past any port or tree buffer: abc names it, and the tree
# builder must keep it (PRE_CTS_TCL holds it).
proc wclk_source_pin {} {
    set net [get_nets WCLK]
    while 1 {
        set pin [get_pins -of_objects $net -filter "direction == output"]
        if {[llength $pin] != 1} { error "WCLK source: net [get_full_name $net] has [llength $pin] drivers" }
        set cell [get_cells -of_objects $pin]
        if {![string match sg13g2_buf_* [get_property $cell ref_name]]} { return $pin }
        set net [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == input"]]
    }
}
