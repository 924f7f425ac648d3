# One Liberty corner on the routed tx_logic: worst slack, clock-to-output and, at typical, power.
# Figures are printed as 'figure NAME VALUE' lines for slotdriver.flow.

foreach name {TX_ODB TX_SPEF TX_LIBERTY TX_SDC TX_FLOW TX_POWER} {
    if {![info exists ::env($name)]} { error "corner session: $name is not set" }
}

read_db $::env(TX_ODB)
read_liberty $::env(TX_LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(TX_SDC)
# The SPEF goes last, so that every load of the SDC is timed with it
read_spef $::env(TX_SPEF)

proc figure {name value} {
    puts [format "figure %s %.4f" $name $value]
}

proc in_ns {seconds} {
    return [sta::time_sta_ui $seconds]
}

# Slack
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
figure setup_slack_ns [in_ns [sta::worst_slack_cmd max]]
figure hold_slack_ns [in_ns [sta::worst_slack_cmd min]]

# Arrival at a port less its clock's edge, earliest and latest over both edges of that clock
proc port_delays {port clock} {
    set pin [sta::get_port_pin [get_ports $port]]
    set vertex [lindex [$pin vertices] 0]
    set found {}
    foreach edge {rise fall} {
        foreach side {min max} {
            set paths [$vertex path_iterator $edge $side]
            while {[$paths has_next]} {
                set path [$paths next]
                # A tag reads 'INDEX CORNER EDGEMINMAX CLOCK CLOCKEDGE ...'
                if {![regexp {^\S+ \S+ \S+ (\S+) ([v^]) } [$path tag] -> name mark] || $name ne $clock} continue
                set launch [expr {$mark eq "^" ? "rise" : "fall"}]
                lappend found $side [expr {[$path arrival] - [[sta::find_clock $clock] time $launch]}]
            }
            $paths finish
        }
    }
    set early {}
    set late {}
    foreach {side delay} $found { lappend [expr {$side eq "min" ? "early" : "late"}] $delay }
    if {![llength $early] || ![llength $late]} { error "no $clock arrival at port $port" }
    return [list [tcl::mathfunc::min {*}$early] [tcl::mathfunc::max {*}$late]]
}

# Clock-to-output from the CK312 port, in ps
set ser_delays {}
foreach bit {0 1 2 3 4 5 6 7} {
    lappend ser_delays {*}[port_delays "SER\[$bit\]" CK312]
}
# WCLK's edges lie on CK312's, so its own arrival counts from the CK312 edge
lassign [port_delays WCLK WCLK] wclk_early wclk_late
figure clock_to_ser_min_ps [expr {[in_ns [tcl::mathfunc::min {*}$ser_delays]] * 1e3}]
figure clock_to_ser_max_ps [expr {[in_ns [tcl::mathfunc::max {*}$ser_delays]] * 1e3}]
figure clock_to_wclk_min_ps [expr {[in_ns $wclk_early] * 1e3}]
figure clock_to_wclk_max_ps [expr {[in_ns $wclk_late] * 1e3}]

if {$::env(TX_POWER)} {
    # Size of the routed block, fill left out
    set block [ord::get_db_block]
    set cells 0
    foreach instance [$block getInsts] {
        if {[[$instance getMaster] getType] ne "CORE_SPACER"} { incr cells }
    }
    figure cells $cells
    figure flops [llength [all_registers]]
    set core [$block getCoreArea]
    set micron [$block getDbUnitsPerMicron]
    figure core_area_um2 [expr {double([$core dx]) * [$core dy] / $micron / $micron}]

    # Every input toggles 0.1 times a clock period (OpenSTA's default) and the registers pass it on.
    # Set before the first timing update, the same activity gave 19 times the power.
    set_power_activity -input -activity 0.1
    report_power
    array set defaults {}
    lassign [sta::design_power [sta::parse_scene defaults]] internal switching leakage total
    figure power_mw [expr {$total * 1e3}]
}
