# tx_logic: CK312 from div2cmos, WCLK divided from it here, and the ports as the slice uses them

# Times in ns and loads in pF, as in the kit's Liberty
set ck312_period 3.2
set wclk_period [expr {2 * $ck312_period}]

# wclk_source_pin, the cell pin that drives the WCLK port
source [file join $::env(TX_FLOW) wclk.tcl]

# Clocks
create_clock -name CK312 -period $ck312_period [get_ports CK312]
# The /2 flop resets high, so abc maps it to a reset flop and an inverter. The clock goes on that
# inverter, because one on the flop's own output crashes the tree builder.
create_generated_clock -name WCLK -source [get_ports CK312] -divide_by 2 [wclk_source_pin]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate of the specification, cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# div2cmos drives CK312 with a 5u/2.5u inverter, about an sg13g2_inv_4
set_driving_cell -lib_cell sg13g2_inv_4 -pin Y [get_ports CK312]
# The comparator's output inverter is 1u/0.5u, about an sg13g2_inv_1
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports CMP]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {RST DATA[*] ADDR[*] WDATA[*] WE}]
# A SER bit drives one mux2cmos input. The A side is the larger: a 0.4u transmission gate into a
# 1.6u/0.8u inverter, 2.4 um of gate at 1.54 fF/um (sg13g2_inv_1's pin) and 0.4 fF of diffusion,
# plus the lane's 10 fF wire estimate.
set_load 0.014 [get_ports {SER[*]}]
# The duty sensor's strobe is a 1u tail NMOS and four 1u reset PMOS, 5 um of gate (7.7 fF), plus
# 15 fF of wire as on CK312 and 3 fF for the input of the core's own WCLK tree
set_load 0.026 [get_ports WCLK]
# A gate input and its wire at each analog control and at the host, as the lane's wire estimates
set_load 0.010 [get_ports {SIGN DCCT[*] DCCB[*] CHOP TSIGN TMAG[*] POSTS[*] DRVEN RDATA[*]}]

# Word-clock ports count from the WCLK port, which clocks the host, the core and the sensor. The
# reference pin comes in once the tree is built, since an ideal clock reaches that port at zero.
set at_wclk_port [list -clock WCLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    lappend at_wclk_port -reference_pin [get_ports WCLK]
}

# Register port from a host register on WCLK: its clock-to-Q and route take up to 30 % of the
# word clock, and as little as 0.1 ns at fast; RDATA leaves the host the same 30 % for its setup
# and route, and the host needs 0.1 ns of hold.
set register_inputs [get_ports {ADDR[*] WDATA[*] WE}]
set_input_delay {*}$at_wclk_port -max [expr {0.3 * $wclk_period}] $register_inputs
set_input_delay {*}$at_wclk_port -min 0.1 $register_inputs
set_output_delay {*}$at_wclk_port -max [expr {0.3 * $wclk_period}] [get_ports {RDATA[*]}]
set_output_delay {*}$at_wclk_port -min -0.1 [get_ports {RDATA[*]}]

# DATA is launched by the core on WCLK and taken on the next CK312 edge, one CK312 period later.
# The core's flop and route take up to 1.0 ns (a third of that period), at least 0.1 ns.
set_input_delay {*}$at_wclk_port -max 1.0 [get_ports {DATA[*]}]
set_input_delay {*}$at_wclk_port -min 0.1 [get_ports {DATA[*]}]

# CMP changes after the strobe (WCLK rising) once the StrongARM decides and the SR latch flips. The
# sensor bench gives at most 1.56 ns at slow at a flip near the null; 2.0 ns allows for the wire
# and a slower decision. Its fastest change is taken as 0.3 ns, under half the 0.80 ns measured at
# fast, since the latch holds the last decision through reset.
set_input_delay {*}$at_wclk_port -max 2.0 [get_ports CMP]
set_input_delay {*}$at_wclk_port -min 0.3 [get_ports CMP]

# DCC, threshold trim, post and driver enable lines and CHOP set static analog controls that settle over many word
# clocks. Each must settle within one word clock, less 0.5 ns for the wire to the analog block, and
# has no hold requirement past the clock edge itself.
set static_outputs [get_ports {SIGN DCCT[*] DCCB[*] CHOP TSIGN TMAG[*] POSTS[*] DRVEN}]
set_output_delay {*}$at_wclk_port -max 0.5 $static_outputs
set_output_delay {*}$at_wclk_port -min 0.0 $static_outputs

# SER goes to the 8:4 stage, whose mux2cmos masters take it on the next CK312 rise at their own
# pins. CK312 reaches them from div2cmos with no tree, so SER is timed against the CK312 port. The
# 0.3 ns take the master's setup at slow and the CK312 skew between the 8:4 stage and this port;
# 0.1 ns of hold covers the master's clock inverter (clkn) and that skew.
set_output_delay -clock CK312 -max 0.3 [get_ports {SER[*]}]
set_output_delay -clock CK312 -min -0.1 [get_ports {SER[*]}]

# RST is asynchronous and only sets resetsync's two flops, whose output releases every other flop on
# a CK312 edge (timed as recovery and removal). div2cmos starts CK312 0.2 to 0.65 ns after RST falls
# (div_chain_tb with a release probe), so the first flop may miss or catch that edge, and the second
# takes over.
set_false_path -from [get_ports RST]
