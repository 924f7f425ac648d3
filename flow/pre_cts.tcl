# repair_clock_inverters would delete the inverter that drives WCLK, and with it the generated
# clock's source pin, which crashes the tree builder. It is held until the tree is built.
source [file join $::env(TX_FLOW) wclk.tcl]
set ::tx_wclk_source [get_cells -of_objects [wclk_source_pin]]
set_dont_touch $::tx_wclk_source
puts "tx_logic: WCLK source [get_full_name $::tx_wclk_source] held for the clock tree"
