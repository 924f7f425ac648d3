# slotdriver

slotdriver is a 2.5 Gb/s NRZ current-mode transmitter slice for the SerDes port of a network switch,
built from the SG13G2 1.2 V CMOS devices alone for 1.14 to 1.26 V and -40 to 105 C. A half-rate CML
2:1 mux, clocked on both phases of a 1.25 GHz clock with no full-rate clock anywhere, feeds a
segmented two-tap current-mode driver with rppd back-termination. A chopped duty-cycle calibration
trims the half-rate clock, so that its duty error does not become an even/odd UI difference at the pad.

```
 DATA[15:0] -> [ser16to8 RTL] -SER[7:0]-> [mux2cmos x4] -> [mux2cmos x2] -E,O-> [latchcml x5] -> [mux2cml main] -> [predriver] -> [driver] -> [padesd] -> TXP/TXN
   WCLK <- /2 RTL <- CK312 <- [div2cmos] <- CK625 <- [cml2cmos] <- [div2cml] <-+        [mux2cml post] -> (post pair) ^
                                                                            |                ^                       |
 CKP/CKN -> [clkbuf + dccdac] ----------------- CK (1.25 GHz) --------------+-> latches, both muxes            [bias] <- IREF
                  ^ DCC[7:0]                            CK at mux pins -> [dutysense] -> CMP -> logic (CHOP, search)
```

## Results

Every figure below is from the schematic (the kit's models, no layout extracted yet) unless it
says otherwise. "Sign-off run" is `signoff run signoff/tx.toml`, which `make test` runs, at the
typical (tt, 1.2 V, 25 C), slow (ss, 1.14 V, 105 C), cold (ss, 1.14 V, -40 C) and fast (ff, 1.26
V, -40 C) corners. The lane uses the trim code of a transistor sweep of clkmux (below).

| Figure | Typical | Slow | Cold | Fast | Limit | Run |
|---|---|---|---|---|---|---|
| PRBS7 bit errors at the far-end pad, 42 % bench clock | 0 | 0 | 0 | 0 | 0 | sign-off run, bench lane |
| PRBS7 bits compared after settling | 140 | 140 | 140 | 140 | at least 127 | sign-off run, bench lane |
| Far-end eye height (mV) | 132 | 100 | 107 | 141 | at least 60 at slow, extracted | sign-off run, bench lane |
| Far-end eye width (UI) | 0.83 | 0.80 | 0.75 | 0.82 | at least 0.55 at slow, extracted | sign-off run, bench lane |
| Energy (pJ/bit), block by block | 14.49 | 11.32 | 12.13 | 17.11 | at most 22 at typical | sign-off run, bench lane |
| Even/odd UI difference at the main mux output (ps) | -0.6 | 11.9 | -2.0 | -9.9 | 16 after trim on the mismatch run (not built yet) | sign-off run, bench lane |
| Trim code from the clkmux sweep | 68 | 78 | 59 | 66 | | sign-off run, bench lane |
| Highest clock frequency on any clock net (GHz) | 1.25 | 1.25 | 1.25 | 1.25 | no 2.5 GHz clock | sign-off run, bench lane |
| Least handoff setup at the CMOS-input latches (ps) | 391 | 273 | 286 | 469 | above 0 | sign-off run, bench handoff |
| Channel loss at 1.25 GHz (dB) | 14.0 | | | | 14 | `make channel`, channel model |

The eye figures at slow meet the specification's numbers on the schematic, but the specification
sets them on the extracted layout, which comes once clkmux is drawn. The far-end eye at typical,
written by `make lane` (schematic, trim code 68, 140 bits after 45 ns):

![Far-end eye at typical](doc/img/eye_typ.png)

The numpy budget (`make budget`, ideal edges, channel pulse response, worst-case pattern) gives a
far-end eye of 105 mV and 0.67 UI at post code 12, against the 132 mV and 0.83 UI measured. The
budget's worst-case pattern sums every post-cursor of the channel's long tail at once, which the
140-bit PRBS7 window does not reach, so the measured eye is the larger. Power by block, each from
its own supply, in the lane at typical (`make lane`, schematic) beside the architecture's budget:

| Block | Supply | Measured (mW) | Budget (mW) |
|---|---|---|---|
| driver | vdddrv | 16.61 | 16.8 |
| predriver | vddpre | 6.17 | 4.8 |
| mux2cml x2 | vddmux | 2.85 | 2.9 |
| latchcml x5 | vddlat | 3.24 | 3.6 |
| clkbuf and dccdac | vddclk | 4.80 | 5.0 |
| div2cml | vdddiv | 1.32 | 1.4 |
| cml2cmos | vddc2c | 0.38 | 0.6 |
| div2cmos and mux2cmos x6 | vdddvc, vddtree | 0.29 | 1.2 |
| bias | vddbias | 0.52 | 0.6 |
| dutysense | vddsns | 0.03 | |
| padesd x2 | vddpad | 0.00 | |
| total | | 36.23 (14.49 pJ/bit) | 36.9 (14.8 pJ/bit), limit 55 (22 pJ/bit) |

The synthesised logic is not in this sum. Its power from the flow comes with the flow script.

Only a run of `signoff run signoff/tx.toml` that ends in SIGNOFF PASS is signed off. The slice is
not signed off yet: the run ends SIGNOFF OPEN, and every row and part still open is listed, with its
reason, in [signoff/pending](signoff/pending), which CI prints.

## Set-up and commands

The project needs the machine's tested sign-off command `signoff`, ngspice 45 with the XSPICE
d_cosim model and its Icarus shim, Icarus Verilog 13, Verilator, python3 with numpy, and the IHP
SG13G2 PDK under `$PDK_ROOT`. `.ci/run` installs the Python packages (matplotlib, pytest) and checks
for the rest. Two commands do the work on a fresh machine:

| Command | What it does |
|---|---|
| `make lane` | Compiles the RTL and runs the whole transistor lane at typical: the trim sweep of clkmux, then PRBS7 through every block, the pads and the channel. It prints the figures and writes the far-end eye to doc/img/eye_typ.png. About 15 minutes on one core. |
| `make test` | Builds from source, runs the project's own tests (pytest), then `signoff run` on every configuration in signoff/, then prints signoff/pending. |

Longer runs are make targets: `make channel` (channel loss and its plot), `make budget` (the numpy
budget), `make dccsweep` (trim code law of clkmux), `make handoff` (handoff setup and hold), each
with `CORNER=typ|slow|cold|fast`.

## How the slice works

The lane's RTL makes a PRBS7 word of 16 bits every word clock (WCLK, 156.25 MHz) and splits it into
8 bits at 312.5 MHz (SER[7:0]). Four static CMOS 2:1 cells on CK312 and two on CK625 turn those into
two 1.25 Gb/s streams, E and O. Five CML latches retime them on the 1.25 GHz clock CK, and the main
mux sends E while CK is high and O while it is low. The post mux sends the same stream one bit later,
so the driver can subtract a post-cursor. Every clock is made by dividing CK, so the bit order is fixed
by construction and only the latency depends on start-up. The fastest clock in the slice is CK at
1.25 GHz, and the lane bench measures the frequency of every clock net to show it.

| Latch | Transparent while CK is | Input | Output |
|---|---|---|---|
| 1 | low | E (CMOS level) | main A |
| 2 | low | O (CMOS level) | latch 3 |
| 3 | high | latch 2 | main B |
| 4 | low | main B | post A |
| 5 | high | main A | post B |

Both CMOS-input latches close on the same rising edge of CK, so the handoff from the CMOS tree keeps
a whole clock period. The 8:4 cells are wired so that SER0 to SER7 leave the pad in that order
(circuits/lane.spice).

The final muxes select on the two phases of CK, so a duty error of CK becomes a difference between
even and odd UIs at the pad. The clock buffer's first stage has a deliberate pole of about 100 ps, and
a sign-magnitude DAC (an 8-bit offset-binary code, 127 steps a side) steers an offset current into its
loads, which moves its crossings. A 42 % bench clock leaves about 137 ps of even/odd untrimmed at
typical, and the DAC moves it by about 2.5 ps a code. The duty sensor averages both mux clock pins
through a two-pole rhigh and cap_cmim filter, and a StrongARM comparator strobed by WCLK decides which
is higher. The logic swaps its inputs (CHOP) between two searches, so the mean code cancels the
comparator's offset.

The driver has 48 current cells of 0.29 mA, 14 mA in all, into 50 ohm of rppd a side. The 13-bit
thermometer post code moves cells from the main pair to the inverted post pair, so the current stays
constant and de-emphasis is 20 log10(48 / (48 - 2k)). Code 12 (6.0 dB) is the reset value and is used
in the lane. Each pad has the kit's 2 kV ESD diodes and an explicit plate capacitance, 200 fF a side in
all, since the kit's bondpad model is empty.

Block ports are in [doc/blocks.rst](doc/blocks.rst). Every block is one hand-written subcircuit in
circuits/, each device with the reason for its size beside it, and circuits/lane.spice joins them with
estimated wire loads.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| lane (signoff command) | The trim sweep of clkmux with the 42 % clock, then the whole transistor lane with the RTL in d_cosim (Icarus), pads, channel and far-end receiver (100 ohm, 200 fF a side), 140 bits after settling | bit_errors, bits_checked, eye_height_mv, eye_width_ui, energy_pj with each block's power, evenodd_ps at the main mux output, clock frequencies |
| handoff (signoff command) | Clock buffer at the untrimmed code with the 42 % clock, dividers, CMOS tree and both CMOS-input latches | setup_ps, hold_ps |
| benches/channel_loss.spice | .ac of the channel with 100 ohm terminations | loss_db at 1.25 GHz |
| unit decks in benches/ | each block with its next stage as load | swings, currents, delays |

The lane bench reads the corner's models from `$SIGNOFF_HEADER` and the cells from `$SIGNOFF_NETLIST`,
and fails with a clear message and a non-zero exit on a missing file, an unknown corner or a failed
simulation. The bench clock is 1.25 GHz at 42 % duty and the reference current 100 uA, each through 50
ohm with real edges.

Until the search logic and the real-number model exist, the lane takes its trim code from a transistor
sweep of clkmux with the same 42 % clock: the code with the least even/odd at the main mux output. The
specification asks for the code that the logic finds on the model, so this stands in signoff/pending
(lane-dcc-from-model).

The logic runs in ngspice's d_cosim with Icarus, clocked by the lane's own CK312 through an
adc_bridge. A simulation-only wrapper (benches/lane_cosim.sv) delays SER and WCLK by 0.3 ns as an
estimate of the logic's clock-to-output, and the dac_bridges have 80 ps edges. The DCC, post code,
driver enable and CHOP lines are static levels from the bench in this cut, standing for the register
outputs.

## Channel

channel/channel.spice is the bench's own model of about 1 m of FR4-class stripline, 100 ohm
differential, with skin and dielectric loss fitted by RL and RC branches in 40 lumped sections, the
delay carried by ideal T lines (rel=10), and a package (1 nH, 0.3 pF) at each end. It is generated by
`python3 -m slotdriver.channel --netlist`. Its loss is 14.0 dB at 1.25 GHz, and its transient pulse
matches an FFT of its S21 from .ac within 0.02 % of the peak (tests/test_channel.py). No compliance
with a standard is claimed.

![Channel loss](doc/img/channel_loss.png)

## Records

- [doc/design_review.rst](doc/design_review.rst): each finding of the design review with its fix and
  the test or run that covers it.
- [doc/failures.rst](doc/failures.rst): the design failures met so far, with cause and fix.
- [signoff/pending](signoff/pending): every row, bench, fault and part not met or not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and lane.spice, the top |
| channel/ | the channel model |
| benches/ | plain ngspice decks and the d_cosim wrapper |
| rtl/ | synthesisable SystemVerilog of the logic |
| slotdriver/ | the Python package: lane and handoff benches, trim sweep, measurements, budget, channel |
| tests/ | pytest tests, with own inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | block ports, review table, failures and plots |
