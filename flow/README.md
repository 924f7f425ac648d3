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
| pre_cts.tcl, post_cts.tcl | size that cell up and hold it through the tree, then read the SDC again and repair timing |
| make_tracks.tcl, fastroute.tcl | tracks on the cells' grid, and the global router's layer adjustment |
| corner.tcl | one timing session on 6_final.odb and its SPEF with one Liberty corner |
| clock_to_output.txt | CK312 to the SER and WCLK ports at each corner, generated, read by slotdriver/rtl.py |

The flow repairs the slow and fast Liberty corners together, and its own reports give only the worse
of the two. After the flow, one session for each Liberty corner (slow, fast, typical) loads the routed
database and its SPEF with that corner's view alone, reads the SDC with the tree built and reports
worst setup and hold slack. The typical session also reports power and the block's size. Routing
violations are the router's last count in 5_2_route.log, which 5_route_drc.rpt must agree with.

## Constraints

tx_logic.sdc puts CK312 at 312.5 MHz on its port and WCLK, divided by 2, on the inverter after the /2
flop, with a 5 % derate early and late. Ports are timed as the slice uses them, and the word clock's
ports count from the WCLK port once the tree is built:

| Ports | Against | Max / min delay (ns) | Why |
|---|---|---|---|
| ADDR, WDATA, WE (in), RDATA (out) | WCLK port | 1.92 / 0.1 in, 1.92 / -0.1 out | host register on WCLK, 30 % of the word clock each side |
| DATA (in) | WCLK port | 1.0 / 0.1 | the core's flop and route; the word is taken one CK312 period later |
| CMP (in) | WCLK port | 2.0 / 0.3 | strobe to CMP is at most 1.56 ns at slow on the sensor bench |
| SIGN, DCCT, DCCB, CHOP, POSTS, DRVEN (out) | WCLK port | 0.5 / 0 | static controls, one word clock less the wire |
| SER (out) | CK312 port | 0.3 / -0.1 | setup and hold of the 8:4 stage's masters, with CK312 skew |
| RST (in) | none | false path | asynchronous; it sets only the reset synchroniser, whose release to every flop is timed as recovery and removal |

SER carries 14 fF (a mux2cmos input and 10 fF of wire), WCLK 26 fF (the duty sensor's strobe, wire
and the core's tree) and the other outputs 10 fF.

## Results

`make flow` takes about 7 minutes on this machine. It runs on up to 4 threads, since the routed database is the same whatever the thread count and OpenROAD's idle threads still take CPU (907 CPU s on 8 threads against 790 on 4, with the same figures). These figures are from `make flow` on the logic with the mode-change rules of tracking and the 4x WCLK source inverter (Notes), routed layout and the flow's extraction, 1156 CPU seconds with the unit tests running beside it.

| Figure | Slow | Fast | Typical | Limit |
|---|---|---|---|---|
| Worst setup slack (ns) | 0.243 | 1.382 | 0.976 | at least 0 at slow and fast |
| Worst hold slack (ns) | 0.180 | 0.134 | 0.169 | at least 0 at slow and fast |
| Routing violations | 0 | | | 0 |
| CK312 to SER, earliest to latest (ps) | 606 to 709 | 261 to 306 | 383 to 452 | |
| CK312 to WCLK, earliest to latest (ps) | 1169 to 1371 | 498 to 588 | 738 to 877 | |

The slow and fast columns are the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty. The
layout holds 3160 cells (fill left out) with 282 flops on a 94,059 um2 core. Setup at slow is set by
the paths that the core launches on WCLK and the 16:8 stage takes on the next CK312 rise (DATA, and
the polarity and PRBS select ahead of it), so WCLK's latency at the port comes straight off their
slack.

RST is asynchronous, but div2cmos gives CK312's first rise 0.2 to 0.65 ns after RST falls, sooner
than the routed reset tree (about 0.7 ns at typical) reaches every flop. So RST sets only a two-flop
synchroniser on CK312 (rtl/resetsync.sv), which releases every other flop on the second CK312 rise,
and the flow times that release as recovery and removal (0.43 and 1.22 ns of slack at slow).

The logic draws 9.29 mW at typical in the same run, with every input toggling 0.1 times a clock
period. It is kept out of the lane's energy figure (15.85 pJ/bit at typical), and added to it would
bring 3.7 pJ/bit more.

## Delays in the lane

The lane's wrappers (benches/tx_cosim.sv, benches/lane_cosim.sv) delay SER by the latest CK312 to SER
figure of the lane's corner, and WCLK and the static controls by the latest CK312 to WCLK figure,
both read from clock_to_output.txt. The lane takes typical Liberty at typ, slow at slow, fast at
fast, and slow at cold as well, because the kit has no slow Liberty at -40 C. Against the earlier
flat 0.3 ns estimate, the lane's eye moved by 1 mV or less and its even/odd by 0.7 ps at cold and
0.2 ps or less elsewhere, in the sign-off run of 569e52b.

## Notes

- `make lvs` of the flow is left out, because it fails as installed. The layout is not checked
  against the netlist here.
- Timing-driven global placement is off (GPL_TIMING_DRIVEN = 0). Its rebuffering aborted OpenROAD in
  RequiredCmp::requiredsSave whenever both Liberty corners, a cell derate and the divided WCLK met in
  one session. Any two of the three ran.
- The /2 flop resets high, so synthesis gives WCLK a flop and an inverter. The generated clock sits
  on that inverter, and PRE_CTS_TCL marks it dont_touch so that repair_clock_inverters keeps it.
- abc maps the WCLK inverter as sg13g2_inv_1, which drives both halves of the WCLK tree. With the
  tracking's mode-change logic (277 flops) that put CK312 to WCLK at slow at 1.61 ns and the slow
  setup slack at -0.012 ns. PRE_CTS_TCL puts a sg13g2_inv_4 in its place before the tree is built,
  which gave 1.31 ns and +0.199 ns on the same logic.
- The /2 flop drives only the WCLK inverter, and ser16to8's byte select takes a copy of the flop.
  While the select's 16 loads shared the flop, abc put two or three buffers ahead of the inverter,
  and WCLK's latency moved with any change elsewhere in the logic. The post decode to segment
  enables alone took CK312 to WCLK at slow from 1.54 to 2.24 ns and the slow setup slack from
  0.055 to -0.53 ns (DATA, launched on WCLK).
- Port delays on the word clock count from the WCLK port (a reference pin) once the tree is built,
  and from the ideal WCLK before it. POST_CTS_TCL reads the SDC again for that, since SDC_FILE is
  unset by then (TX_SDC holds its path).
- Power is given for every input toggling 0.1 times a clock period, with the registers' activity
  propagated. Set before the first timing update, the same activity gave 60.8 mW, about twenty times the
  figure above.
