# Stock OpenROAD flow on tx_logic

tx_logic goes through OpenROAD-flow-scripts on ihp-sg13g2 as the flow is installed, from synthesis
(Yosys with read_slang on rtl/) to the finished layout. `make flow` runs it with
`python3 -m slotdriver.flow --write-table`, and bench flow of signoff/tx.toml runs the same without
writing the table. Every result lands in the run folder (build/run/flow, or the bench's folder under
sign-off), never in this folder.

| File | Use |
|---|---|
| config.mk | the flow's settings (DESIGN_CONFIG) |
| tx_logic.sdc | clocks, derate, drivers, loads and port delays, each with its reason |
| wclk.tcl | finds the cell that drives WCLK, for the SDC and the clock-tree hooks |
| pre_cts.tcl, post_cts.tcl | hold that cell through the tree, then read the SDC again and repair timing |
| make_tracks.tcl, fastroute.tcl | tracks on the cells' grid, and the global router's layer adjustment |
| corner.tcl | one timing session on 6_final.odb and its SPEF with one Liberty corner |
| clock_to_output.txt | CK312 to the SER and WCLK ports at each corner, generated, read by slotdriver/rtl.py |

The flow repairs the slow and fast Liberty corners together, and its own reports give only the worse
of the two. After the flow, one session for each Liberty corner (slow, fast, typical) loads the routed
database and its SPEF with that corner's view alone, reads the SDC with the tree built and reports
worst setup and hold slack. The typical session also reports power and the block's size. Routing
violations are the router's last count in 5_2_route.log, which 5_route_drc.rpt must agree with.

## Notes

- `make lvs` of the flow is left out, because it fails as installed. The layout is not checked
  against the netlist here.
- Timing-driven global placement is off (GPL_TIMING_DRIVEN = 0). Its rebuffering aborted OpenROAD in
  RequiredCmp::requiredsSave whenever both Liberty corners, a cell derate and the divided WCLK met in
  one session. Any two of the three ran.
- The /2 flop resets high, so synthesis gives WCLK a flop and an inverter. The generated clock sits
  on that inverter, and PRE_CTS_TCL marks it dont_touch so that repair_clock_inverters keeps it.
- Port delays on the word clock count from the WCLK port (a reference pin) once the tree is built,
  and from the ideal WCLK before it. POST_CTS_TCL reads the SDC again for that, since SDC_FILE is
  unset by then (TX_SDC holds its path).
- Power is given for every input toggling 0.1 times a clock period, with the registers' activity
  propagated. Set before the first timing update, the same activity gave 60.8 mW instead of 3.2 mW.
