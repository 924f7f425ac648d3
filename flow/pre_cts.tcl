# repair_clock_inverters would delete the inverter that drives WCLK, and with it the generated
# clock's source pin, which crashes the tree builder. It is held until the tree is built.
source [file join $::env(TX_FLOW) wclk.tcl]
set ::tx_wclk_source [get_cells -of_objects [wclk_source_pin]]

# abc maps that inverter as sg13g2_inv_1, which then drives both halves of the tree (two buf_16
# inputs) and put 0.33 ns at slow into WCLK's latency, ahead of the DATA path. A 4x inverter goes in
# before the tree is built, and the CTS step's detailed placement legalises it.
replace_cell $::tx_wclk_source sg13g2_inv_4

set_dont_touch $::tx_wclk_source
puts "tx_logic: WCLK source [get_full_name $::tx_wclk_source] ([get_property $::tx_wclk_source ref_name]) held for the clock tree"
