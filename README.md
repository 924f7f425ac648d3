# slotdriver

slotdriver is a 2.5 Gb/s NRZ current-mode transmitter slice for the SerDes port of a network switch,
built from the SG13G2 1.2 V CMOS devices alone for 1.14 to 1.26 V and -40 to 105 C. A half-rate CML
2:1 mux, clocked on both phases of a 1.25 GHz clock, feeds a segmented two-tap current-mode driver
with rppd back-termination, and no clock in the slice runs at 2.5 GHz. A chopped duty-cycle
calibration trims the half-rate clock, so that its duty error does not become an even/odd UI
difference at the pad, and background tracking holds that trim while the die moves between -40 and
105 C.

```
 DATA[15:0] -> [ser16to8 RTL] -SER[7:0]-> [mux2cmos x4] -> [mux2cmos x2] -E,O-> [latchcml x5] -> [mux2cml main] -> [predriver] -> [driver] -> [padesd] -> TXP/TXN
   WCLK <- /2 RTL <- CK312 <- [div2cmos] <- CK625 <- [cml2cmos] <- [div2cml] <-+        [mux2cml post] -> (post pair) ^
                                                                            |                ^                       |
 CKP/CKN -> [clkbuf + dccdac] ----------------- CK (1.25 GHz) --------------+-> latches, both muxes            [bias] <- IREF
                  ^ DCC[7:0]                            CK at mux pins -> [dutysense] -> CMP -> logic (CHOP, search, tracking)
                                                                              ^ THRESHOLD[4:0] (TSIGN, TMAG) from the logic
```

## Results

The table gives every specification row built today, from the clean-clone sign-off run of c93e178
(`make test` on 8 cores). Run is the bench of `signoff run signoff/tx.toml` that printed the row,
unless it names signoff/clkmux.toml. In View, extracted means clkmux extracted and every other block
as its schematic with estimated wire loads. The logic rows are judged once, so their figure stands in
the typical column, and the corner in a flow row's name is the kit's Liberty corner. In that run the
drawn block's configuration ended SIGNOFF PASS and the slice's SIGNOFF OPEN: every row built was met,
the stretch rows too, and the eight locked rows not built yet were open. Rows with model in View
come from the lane bench's model part, which runs before the transistor lane at the same corner.
The rows after comparator_offset_sigma are the project's own, not the specification's.

| Row | Typical | Slow | Cold | Fast | Limit | View | Run |
|---|---|---|---|---|---|---|---|
| prbs_errors_typ, far-end PRBS7 bit errors | 0 | | | | 0 | extracted | lane |
| prbs_bits_typ, bits compared | 128 | | | | at least 127 | extracted | lane |
| prbs_errors, far-end PRBS7 bit errors | 0 | 0 | 0 | 0 | 0 | extracted | lane |
| prbs_bits, bits compared | 128 | 128 | 128 | 128 | at least 127 | extracted | lane |
| eye_height, far-end eye height (mV) | 143.9 | 132.7 | 143.2 | 149.1 | at least 60, at slow | extracted | lane |
| eye_width, far-end eye width (UI) | 0.86 | 0.83 | 0.86 | 0.87 | at least 0.55, at slow | extracted | lane |
| evenodd_trimmed, worst of 20 samples (ps) | 4.99 | | | | at most 16 | extracted | dccmc |
| evenodd_untrimmed, 20 samples (ps) | 137 to 173 | | | | printed | extracted | dccmc |
| evenodd_trimmed_stretch (ps) | 4.99 | | | | at most 8, stretch | extracted | dccmc |
| evenodd_drift, -40 to 105 C and back, tracking on (ps) | | 6.29 | | | at most 16, at slow | model | lane |
| trim_range_42, least even/odd, 42 % clock (ps) | 0.43 | 1.05 | 0.52 | 0.40 | at most 5 | extracted | trim |
| trim_range_58, least even/odd, 58 % clock (ps) | 0.17 | 0.39 | 0.43 | 0.97 | at most 5 | extracted | trim |
| trim_step, largest trim step (ps) | 2.70 | 3.49 | 2.91 | 2.28 | at most 5 | extracted | trim |
| trim_monotonic, trim reversals | 0 | 0 | 0 | 0 | 0 | extracted | trim |
| deemphasis_max, at post code 13 (dB) | 6.78 | 6.60 | 6.68 | 6.76 | at least 6 | schematic | deemph |
| deemphasis_step, largest step (dB) | 0.75 | 0.75 | 0.76 | 0.75 | at most 1 | schematic | deemph |
| deemphasis_monotonic, reversals | 0 | 0 | 0 | 0 | 0 | schematic | deemph |
| return_loss, to 1.25 GHz (dB) | 19.2 | 18.2 | 18.7 | 19.0 | at least 12 | schematic | rloss |
| energy, block by block (pJ/bit) | 15.87 | 14.12 | 14.08 | 17.89 | at most 22, at typical | extracted | lane |
| handoff_setup, CMOS-input latches (ps) | 393 | 286 | 289 | 467 | at least 0 | extracted | handoff |
| calibration_time, reset to DCC_DONE (word clocks) | 1638 | 1638 | 1638 | 1638 | at most 4096 | model | lane |
| model_agreement, eye height (%) | 4.2 | 9.1 | 1.4 | 1.5 | at most 20 | model against extracted | lane |
| horizontal_margin at 1e-12, 1.2 ps rms jitter (UI) | 0.812 | 0.792 | 0.799 | 0.814 | at least 0, stretch | model | lane |
| logic_bench, failed checks | 0 | | | | 0 | RTL on the model | logic |
| logic_reset, outputs unknown after reset | 0 | | | | 0 | RTL | reset |
| logic_setup_slow, 5 % derate (ns) | 0.243 | | | | at least 0 | routed logic | flow |
| logic_hold_slow, 5 % derate (ns) | 0.180 | | | | at least 0 | routed logic | flow |
| logic_setup_fast, 5 % derate (ns) | 1.382 | | | | at least 0 | routed logic | flow |
| logic_hold_fast, 5 % derate (ns) | 0.134 | | | | at least 0 | routed logic | flow |
| logic_routing, router violations | 0 | | | | 0 | routed logic | flow |
| comparator_offset_sigma, 20 samples (mV) | 1.12 | | | | at most 3.3 | schematic | dccmc |
| threshold_range, code 1 and code 31 (mV) | -19.8, 19.8 | -27.5, 27.5 | -15.9, 15.9 | -15.6, 15.6 | at least 15 each side | schematic | threshold |
| threshold_dnl (LSB) | 0.011 | 0.016 | 0.008 | 0.006 | at most 0.5 | schematic | threshold |
| threshold_monotonic, reversals | 0 | 0 | 0 | 0 | 0 | schematic | threshold |
| dutysense_current (uA) | 59.1 | 68.6 | 56.4 | 61.9 | under 100 | schematic | threshold |
| retime_wrong_holds, latches 3 to 5, 72 closing edges | 0 | 0 | 0 | 0 | 0 | extracted | retime |
| retime_wrong_holds_hot, fast devices at 105 C, 1.14 and 1.26 V | | | | 0, 0 | 0 | extracted | retime |
| trim_range_42_drawn, least even/odd, 42 % clock (ps) | 0.43 | 1.05 | 0.52 | 0.40 | at most 5 | extracted | trim, signoff/clkmux.toml |

The trimmed even/odd holds over temperature: with tracking on, the lane bench's model part at the
slow process and supply, calibrated at -40 C and taken to 105 C and back over 100,000 word clocks
each way, never reads over 6.29 ps at the main mux output, at comparator offsets of 0 and plus and
minus 10 mV. The same ramp with tracking off reads 19.0 ps, and before the tail-like DAC reference a
part calibrated cold sat about 85 ps from its null when hot (doc/design_review.rst, DR22). Tracking
keeps its rules through every mode change that bring-up can make (DCC override, threshold override,
tracking off, restart, tracking load): the logic bench writes each of them in each state of
calibration and tracking, and none of its 107 noiseless mode-change cases misses (one of the 16 run
at the bench's noise ends 1.06 codes from the null, at the tracking band's edge; doc/design.rst, Mode
changes).

The locked rows of the pre-cursor tap (three preshoot rows) and the 20 dB channel (five rows) are
not built yet, so the slice is not signed off, and [signoff/pending](signoff/pending) lists them as
such.

The far-end eye at typical comes from `make lane` on the code of c93e178 (clkmux extracted, code 48,
128 bits from 60 ns, 143.93 mV and 0.86 UI as in the sign-off run). Below it is the drawn clkmux,
trim DAC on the left, clock buffer in the middle and final muxes on the right (`make layout-png`).

![Far-end eye at typical](doc/img/eye_typ.png)

![Layout of clkmux](doc/img/layout_clkmux.png)

## Set-up and commands

The project needs the machine's tested sign-off command `signoff`, ngspice 45 with the XSPICE
d_cosim model and its Icarus shim, Icarus Verilog 13, Verilator, python3 with numpy, the IHP SG13G2
PDK under `$PDK_ROOT`, and a Python with KLayout's module (`$PYTHON_EXE`, or `pip install klayout`)
for the layout script. signoff runs the kit's KLayout DRC deck, Magic and Netgen itself. `.ci/run`
installs the Python packages (matplotlib, pytest, scipy, and klayout where the machine has none),
checks for the rest and calls `make test`. Two commands do the work on a fresh machine:

| Command | What it does |
|---|---|
| `make lane` | Compiles the RTL, draws and extracts clkmux, runs the lane bench at typical: its model part (the code table, sensor and driver pulse, the logic's search on the model), then the whole transistor lane at the code the search found, PRBS7 from tx_logic in d_cosim through every block, the pads and the channel. It prints the figures and writes doc/img/eye_typ.png. It names each stage and each deck as it starts and gives each running deck's progress every minute. From a fresh clone of 9373a41 it took 10.7 minutes and 11.4 CPU minutes on this machine, with every figure the same as the sign-off run's. `CORNER=slow` picks another corner and `CODE=N` runs the lane alone at that code. |
| `make test` | Builds from source, draws and extracts clkmux, runs the unit tests beside `signoff run` on both configurations in signoff/, then prints signoff/pending. |

Only a run of `signoff run signoff/tx.toml` or `signoff run signoff/clkmux.toml` whose last line is
SIGNOFF PASS is signed off.

A clean-clone `.ci/run` of c93e178 took 14.8 minutes and 87.6 CPU minutes on this machine's 8 cores
(AMD EPYC), with the drawn block's configuration, the logic flow and the planted faults' reruns. It
was not timed on 2 cores, where its CPU puts it near 50 minutes. Machines differ by nearly two: the
clean-clone run of c7e1040 took 23.7 minutes and 130.5 CPU minutes on the 2.0 GHz Xeon that made it,
where the code before the duty tracking (9373a41) took 68.0 minutes under `taskset -c 0,1`. Both
stay within the 30 and 110 minutes aimed at (doc/runtime.rst).

## Documents

- [doc/datasheet.rst](doc/datasheet.rst): pins, registers, operating conditions, every row with its
  run, further figures, the budget beside the measurements, power by block and plots
- [doc/design.rst](doc/design.rst): how the slice works, the logic and its search, the model, the
  channel
- [doc/benches.rst](doc/benches.rst): what each bench runs and prints, and decks by hand
- [doc/blocks.rst](doc/blocks.rst) and [doc/comparator.rst](doc/comparator.rst): block ports, the
  duty sensor's comparator
- [doc/design_review.rst](doc/design_review.rst): review findings, their fixes and checks
- [doc/failures.rst](doc/failures.rst): design failures, and the attempts on every open item
- [doc/layout.rst](doc/layout.rst): the drawn clkmux, its checks, wiring and the schematic beside it
- [doc/trim.rst](doc/trim.rst), [doc/dccmc.rst](doc/dccmc.rst),
  [doc/headroom.rst](doc/headroom.rst), [doc/corners.rst](doc/corners.rst): trim code law,
  mismatch study, operating points, crossed corners
- [flow/README.md](flow/README.md): the logic's OpenROAD flow, SDC and timing
- [signoff/pending](signoff/pending): rows, benches and figures not met or not built yet

Longer runs take `CORNER=typ|slow|cold|fast` where it applies:

| Command | Runs |
|---|---|
| `make layout`, `make extract`, `make layout-png` | clkmux GDS, its extraction, its picture |
| `make channel`, `make budget` | channel loss and plot, the numpy budget |
| `make trimfull`, `make trimedges` | every trim code in one transient, 25 and 100 ps clock edges |
| `make handoff`, `make headroom` | handoff setup and hold, operating points |
| `make dccmc-split`, `make dccmc-fast` | mismatch split, dccmc at fast on three seeds |
| `make closedloop` | closed duty loop in tracking on the transistor sensor, about 2.5 CPU hours a seed |
| `make flow` | OpenROAD flow on tx_logic and its clock-to-output table |
| `make figures`, `make deemph-plot` | training trace and bathtub, de-emphasis plot |
| `python3 -m slotdriver.crossed` | every block's shortest bench at the crossed corners |
| `python3 -m slotdriver.run DECK --corner C` | any deck of benches/ by hand |

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and lane.spice, the top |
| layout/ | the klayout.db script that draws clkmux |
| channel/ | the channel model |
| benches/ | plain ngspice decks and the d_cosim wrappers |
| rtl/ | synthesisable SystemVerilog of the logic |
| flow/ | the OpenROAD flow's settings, SDC, hooks and clock-to-output table |
| model/ | real-number SystemVerilog model of the clock buffer, sensor and far-end signal |
| slotdriver/ | the Python package: bench commands, measurements, model runner, budget |
| tests/ | pytest tests, their inputs (cases/) and the planted faults (faults/) |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| doc/ | datasheet, design notes, review, failures and plots |
