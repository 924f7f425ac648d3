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

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, registers and operating
conditions, every row of the specification at each corner with the run that made it, and the budget
beside the measured figures.

Every figure below is from transistors with clkmux drawn and extracted (its wiring capacitance,
[doc/layout.rst](doc/layout.rst)) and every other block as its schematic with estimated wire loads,
unless it says model or schematic. The deemph and rloss benches hold no clkmux. "Sign-off run" is
`signoff run signoff/tx.toml`, which `make test` runs, at the typical (tt, 1.2 V, 25 C), slow (ss,
1.14 V, 105 C), cold (ss, 1.14 V, -40 C) and fast (ff, 1.26 V, -40 C) corners; the figures are from
one such run on this tree. The lane uses the trim code that tx_logic's
search finds on the real-number model at the same corner, and the model's figures stand beside the
transistors'.

| Figure | Typical | Slow | Cold | Fast | Limit | Run |
|---|---|---|---|---|---|---|
| PRBS7 bit errors at the far-end pad, 42 % bench clock | 0 | 0 | 0 | 0 | 0 | sign-off run, bench lane |
| PRBS7 bits compared after settling | 140 | 140 | 140 | 140 | at least 127 | sign-off run, bench lane |
| Far-end eye height (mV) | 145 | 135 | 148 | 149 | at least 60 at slow, extracted | sign-off run, bench lane |
| Far-end eye height, model (mV) | 150 | 145 | 145 | 151 | | sign-off run, bench lane (model) |
| Model against transistors, eye height (%) | 3.4 | 7.8 | 1.6 | 1.1 | at most 20 | sign-off run, bench lane |
| Far-end eye width (UI) | 0.86 | 0.86 | 0.87 | 0.86 | at least 0.55 at slow, extracted | sign-off run, bench lane |
| Far-end eye width, model (UI) | 0.87 | 0.84 | 0.84 | 0.86 | | sign-off run, bench model |
| Horizontal margin at 1e-12, 1.2 ps rms random jitter (UI, estimate) | 0.812 | 0.794 | 0.794 | 0.811 | stretch, above 0 | sign-off run, bench model |
| Energy (pJ/bit), block by block | 15.80 | 14.02 | 13.98 | 17.83 | at most 22 at typical | sign-off run, bench lane |
| Trim code found on the model | 37 | 63 | 30 | 26 | | sign-off run, bench model |
| Word clocks from reset to DCC_DONE, worst of 0 and +-10 mV offset (model) | 1638 | 1638 | 1638 | 1638 | at most 4096 | sign-off run, bench model |
| Searches' spread at +-10 mV, the larger of 10 mV and 4 sigma of offset (model, codes) | 15 | 10 | 16 | 18 | at most 23, the spread limit | sign-off run, bench model |
| Word clocks to DCC_DONE on the table shifted by +-3 sigma of untrimmed spread, with +-4 sigma of offset (model) | 1638 | 1638 | 1638 | 1638 | printed (DR20) | sign-off run, bench model |
| Even/odd at the main mux output, lane (ps) | 2.1 | 5.4 | 9.3 | 3.5 | | sign-off run, bench lane |
| Even/odd at the main mux output, predicted by the model (ps) | 1.7 | -0.5 | 5.8 | 3.4 | within 3 of the lane (not met at slow and cold) | sign-off run, bench lane |
| CK 20-80 % at the mux clock pins, slower edge (ps) | 167 | 180 | 170 | 159 | budget 80, not met | sign-off run, bench lane |
| CK duty at the mux clock pins (%) | 49.83 | 49.53 | 50.17 | 50.04 | | sign-off run, bench lane |
| NBIAS drift across the check window (mV) | 0.3 | 2.4 | 0.6 | 0.2 | | sign-off run, bench lane |
| Highest clock frequency on any clock net (GHz) | 1.25 | 1.25 | 1.25 | 1.25 | no 2.5 GHz clock | sign-off run, bench lane |
| Even/odd after trim, 20 mismatch samples, worst (ps) | 8.46 | | | | at most 16 (stretch 8) | sign-off run, bench dccmc |
| Even/odd before trim, 20 mismatch samples (ps) | 131 to 165 | | | | printed | sign-off run, bench dccmc |
| Comparator offset sigma, 20 mismatch samples (mV) | 1.12 | | | | at most 3.3 (budget) | sign-off run, bench dccmc, row comparator_offset_sigma |
| Comparator noise drawn at each strobe, input-referred, estimate (mV rms) | 0.10 | 0.11 | 0.07 | 0.08 | | `python3 -m slotdriver.run benches/comparator_noise.spice`, schematic |
| Filter noise held by the slow pole, estimate (mV rms) | 0.18 | 0.19 | 0.16 | 0.15 | | the same |
| False DCC_FAIL with 1 mV rms a strobe and 0.39 mV of filter noise, of 1000 runs each at typical 50 %, fast 42 % and fast 58 % (RTL on the model) | 0, 0, 0 | | | | 95 % upper bound under 1 % (at most 3 of 1000); here 0.37 % each | sign-off run, bench logic |
| Accepted codes more than 1.5 codes from the null, all noisy runs (RTL on the model) | 0 of 4560 | | | | printed | sign-off run, bench logic |
| Least even/odd over all codes, 42 % clock (ps) | 0.19 | 1.13 | 0.68 | 0.30 | at most 5 | sign-off run, bench trim |
| Least even/odd over all codes, 58 % clock (ps) | 0.53 | 0.45 | 0.92 | 0.14 | at most 5 | sign-off run, bench trim |
| Largest trim step (ps) | 2.23 | 4.50 | 2.23 | 1.85 | at most 5 | sign-off run, bench trim |
| Trim reversals over codes 1 to 255 | 0 | 0 | 0 | 0 | 0 | sign-off run, bench trim |
| 42 % null to the nearer rail (codes) | 36.2 | 61.5 | 31.7 | 27.2 | | sign-off run, bench trim |
| First clkbuf stage 20-80 % (ps) | 151 | 172 | 167 | 134 | | sign-off run, bench trim |
| Least even/odd over all codes, 42 % clock, drawn block alone (ps) | 0.19 | 1.13 | 0.68 | 0.30 | at most 5 | `signoff run signoff/clkmux.toml`, bench trim |
| De-emphasis at post code 13 (dB) | 6.73 | 6.57 | 6.40 | 6.74 | at least 6 | sign-off run, bench deemph |
| Largest de-emphasis step (dB) | 0.75 | 0.75 | 0.74 | 0.75 | at most 1 | sign-off run, bench deemph |
| Differential return loss to 1.25 GHz (dB) | 19.2 | 18.2 | 18.7 | 19.0 | at least 12 | sign-off run, bench rloss |
| Least handoff setup at the CMOS-input latches (ps) | 393 | 284 | 288 | 467 | above 0 | sign-off run, bench handoff |
| Logic bench, failed cases of 116 (RTL on the model) | 0 | | | | 0 | sign-off run, bench logic |
| Outputs unknown after reset, of 100 bits (RTL) | 0 | | | | 0 | sign-off run, bench reset |
| Logic setup slack, routed, 5 % derate (ns) | | 0.055 | | 1.307 | at least 0 at slow and fast Liberty | sign-off run, bench flow |
| Logic hold slack, routed, 5 % derate (ns) | | 0.143 | | 0.109 | at least 0 at slow and fast Liberty | sign-off run, bench flow |
| Logic routing violations | 0 | | | | 0 | sign-off run, bench flow |
| Logic power at typical Liberty, not in the energy row (mW) | 3.53 | | | | printed | sign-off run, bench flow |
| Channel loss at 1.25 GHz (dB) | 14.0 | | | | 14 | `make channel`, channel model |

The eye rows are judged as the specification sets them, at slow on transistors with clkmux
extracted: 135 mV and 0.86 UI. The lane's even/odd under PRBS stays within 0.4 ps of the model's
prediction at typical and fast, but is 3.5 ps from it at cold and 5.9 ps at slow, above the 3 ps
aimed at, because the code table is measured with still mux inputs (doc/failures.rst, Model, and
signoff/pending). The logic's slow and fast columns are the kit's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty. The last `.ci/run` on a clean clone took 46.3 minutes on this machine's 8 cores
(2.0 GHz Xeon, 269 CPU minutes, 42.4 minutes and 242 CPU minutes in the run before, the drawn block's configuration, the logic flow and all four faults'
reruns included), over the 30 minutes aimed at (signoff/pending, ci-time). Both configurations
ended SIGNOFF PASS, with the open items of signoff/pending printed beside them, and it caught every planted fault
(post-polarity, dac-sign and chop-undo for the slice, missing-contact for the drawn block, in
tests/faults/). The far-end eye at typical, from the lane of that run (clkmux extracted,
code 37, 140 bits after 45 ns):

![Far-end eye at typical](doc/img/eye_typ.png)

### The drawn clkmux

![Layout of clkmux](doc/img/layout_clkmux.png)

`layout/clkmux.py` draws the clock buffer, the trim DAC and both final muxes from the kit's PCells
([doc/layout.rst](doc/layout.rst)): the DAC on the left, the buffer in the middle with its output
loads in a 2x2 cross, and the two muxes back to back on the right, fed by a CK/CKB trunk between VSS
shields. `signoff run signoff/clkmux.toml` ends in SIGNOFF PASS: no violation in the kit's DRC deck,
110 devices and 32 ports matched by LVS in the port order of circuits/clkmux.spice, 830 fF of
wiring on 7,688 um2, the trim row at every corner (table above), and the planted missing contact
caught by LVS. Both configurations simulate Magic's extraction with each device's fingers folded
into m, which runs 2.5 times faster and moves the trim law by 1.2 ps at most. At slow, beside the schematic in the sign-off run of the tree before the
drawing (the same circuits but for a 25 uA DAC reference, now 23 uA, and the code tables then read
one slot after each step):

| Figure | Schematic | clkmux extracted | Run |
|---|---|---|---|
| Far-end eye height at slow (mV) | 137.7 | 134.6 | sign-off run, bench lane |
| Far-end eye width at slow (UI) | 0.85 | 0.86 | sign-off run, bench lane |
| Even/odd at the main mux output at slow (ps) | 2.4 | 5.5 | sign-off run, bench lane |
| CK 20-80 % at the mux clock pins at slow, slower edge (ps) | 169 | 179 | sign-off run, bench lane (schematic: measured afterwards on that run's waveform) |
| Energy at typical (pJ/bit) | 15.82 | 15.79 | sign-off run, bench lane |
| Trimmed even/odd, worst of 20 samples at typical (ps) | 10.0 (seed 18) | 9.8 (seed 4) | sign-off run, bench dccmc |
| Untrimmed even/odd, 20 samples at typical (ps) | 132 to 166 | 131 to 166 | sign-off run, bench dccmc |
| Largest trim step at slow (ps) | 3.29 | 4.47 | sign-off run, bench trim |

The clock nets carry twice the wiring that the schematic estimated (30 fF each, 12 fF of it between
CK and CKB), which slows CK by 10 ps, and the trim nodes carry 17 fF more, which made the trim law
about a quarter steeper; the DAC's reference went from 25 to 23 uA to keep the step under 5 ps. The
drawn stage-2 loads and select pairs kept the trimmed even/odd where the schematic had it: the mean
of the 20 samples is 2.3 ps against 3.0 ps, the sigma 3.4 ps against 2.7 ps, and the worst sample
9.8 ps against 10.0 ps (one sample over the 8 ps stretch bar, as before).

The numpy budget (`make budget`, ideal edges, channel pulse response, worst-case pattern) gives a
far-end eye of 105 mV and 0.67 UI at post code 12, against the 145 mV and 0.86 UI measured at typical. The
budget's worst-case pattern sums every post-cursor of the channel's long tail at once, which the
140-bit PRBS7 window does not reach, so the measured eye is the larger. Power by block, each from
its own supply, in the lane at typical (sign-off run, clkmux extracted) beside the architecture's budget:

| Block | Supply | Measured (mW) | Budget (mW) |
|---|---|---|---|
| driver | vdddrv | 17.08 | 16.8 |
| predriver | vddpre | 6.48 | 4.8 |
| mux2cml x2 | vddmux | 3.19 | 2.9 |
| latchcml x5 | vddlat | 3.43 | 3.6 |
| clkbuf and dccdac | vddclk | 5.14 | 5.0 |
| div2cml | vdddiv | 1.42 | 1.4 |
| cml2cmos | vddc2c | 0.37 | 0.6 |
| div2cmos and mux2cmos x6 | vdddvc, vddtree | 0.29 | 1.2 |
| bias | vddbias | 2.03 | 0.6 |
| dutysense | vddsns | 0.05 | |
| padesd x2 | vddpad | 0.00 | |
| total | | 39.49 (15.80 pJ/bit) | 36.9 (14.8 pJ/bit), limit 55 (22 pJ/bit) |

The bias block draws 1.7 mA, over its budget, because it copies the reference into twelve cascoded
line units that settle the tail gates before the check window. The synthesised logic is not in this
sum. The flow gives it 3.53 mW at typical (Logic flow, below), which is kept apart.

Only runs of `signoff run signoff/tx.toml` and `signoff run signoff/clkmux.toml` that end in
SIGNOFF PASS are signed off. In the last clean-clone run both ended SIGNOFF PASS, so every locked
row is met. What is still open lies outside the locked rows: the closed duty loop of DR8, four
figures that the plan aimed at (the model's even/odd against the lane, the CK edge, the NBIAS drift
at slow and the CI time) and the trimmed stretch row. Each is listed, with its reason and best
figure, in [signoff/pending](signoff/pending), which CI prints, and each has three recorded
attempts in doc/failures.rst.

## Set-up and commands

The project needs the machine's tested sign-off command `signoff`, ngspice 45 with the XSPICE
d_cosim model and its Icarus shim, Icarus Verilog 13, Verilator, python3 with numpy, and the IHP
SG13G2 PDK under `$PDK_ROOT`, and a Python with KLayout's module (`$PYTHON_EXE`, or `pip install
klayout`) for the layout script; signoff itself runs the kit's KLayout DRC deck, Magic and Netgen.
`.ci/run` installs the Python packages (matplotlib, pytest, scipy, and klayout where the machine has
none) and checks for the rest. Two commands do the work on a fresh machine:

| Command | What it does |
|---|---|
| `make lane` | Compiles the RTL, draws clkmux and extracts it (`make extract`), runs the model bench at typical (code tables, sensor, driver pulse, the logic's search on the real-number model), then the whole transistor lane at the code found: PRBS7 from tx_logic in d_cosim through every block, the pads and the channel. It prints the figures and writes the far-end eye to doc/img/eye_typ.png. About 17 CPU minutes on this machine. `CODE=N` runs the lane alone at that code. |
| `make test` | Builds from source, draws and extracts clkmux, runs the project's own tests (pytest) beside `signoff run` on every configuration in signoff/ (the slice's and the drawn block's), then prints signoff/pending. |

`make layout` writes build/layout/clkmux.gds and `make layout-png` its picture. Longer runs are
make targets, each with `CORNER=typ|slow|cold|fast` where it applies: `make channel`
(channel loss and its plot), `make budget` (the numpy budget), `make trimfull` (every trim code in one
transient, doc/trim.rst), `make trimedges` (the trim bench with 25 and 100 ps bench clock edges at
the four corners, doc/trim.rst), `make handoff` (handoff setup and hold), `make flow` (the stock OpenROAD flow on tx_logic and the
clock-to-output table, Logic flow), `make headroom` (tail currents,
Vds and CML swings at the four corners, doc/headroom.rst), `make dccmc-split` (trimmed even/odd with
mismatch in the select pairs only, the stage-2 loads only and everywhere, doc/dccmc.rst), `make
dccmc-fast` (bench dccmc at fast on the three samples with the largest comparator offsets,
doc/dccmc.rst) and `make figures` (training trace and bathtub plots). `python3 -m slotdriver.crossed` runs every block's
shortest bench at the crossed corners (doc/corners.rst), and `python3 -m slotdriver.run DECK
--corner C` runs any deck of benches/ by hand.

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
(circuits/lane.spice). Every latch takes its clock through 2.2 kohm, so its output moves 55 to 60 ps
after CK crosses, once the final mux's select pair has handed over. A mux input that moves during
the select edge pulls the output's next crossing, which put 17 ps of data-dependent even/odd on the
lane at slow before the delay went in.

The final muxes select on the two phases of CK, so a duty error of CK becomes a difference between
even and odd UIs at the pad. The clock buffer's first stage has a deliberate pole of about 100 ps, and
a sign-magnitude DAC (an 8-bit offset-binary code, 127 steps a side) steers an offset current into its
loads, which moves its crossings. The DAC's cells are cascoded and steered to VDD when idle, so a code
change leaves no tail on its gate lines. A 42 % bench clock leaves about 142 ps of even/odd untrimmed
at typical, and the DAC moves it by 1.4 to 2.6 ps a code. The duty sensor averages both mux clock
pins through a two-pole rhigh and cap_cmim filter, and a StrongARM comparator strobed by WCLK decides
which is higher. The logic swaps its inputs (CHOP) between two searches, so the mean code cancels the
comparator's offset.

The driver has 48 current cells of 0.29 mA, 14 mA in all, into 50 ohm of rppd a side. The 13-bit
thermometer post code moves cells from the main pair to the inverted post pair, so the current stays
constant and de-emphasis is 20 log10(48 / (48 - 2k)). Code 12 (6.0 dB) is the reset value and is used
in the lane. Each pad has the kit's 2 kV ESD diodes and an explicit plate capacitance, 200 fF a side in
all, since the kit's bondpad model is empty.

Every CML tail is a stack of 4u/1u NMOS units on one gate line, NBIAS, from the bias block. The bias
block copies the 100 uA reference into its line units at about the Vds of the driver's tails, so the
driver's 14 mA holds within 7 % at every corner, and a start-up boost settles the line within 42 ns at
slow, before the lane's check window. The IREF pin sits at one Vgs (0.52 V at typical, 0.61 V at
slow), which leaves the host's current source at least 0.5 V.

Block ports are in [doc/blocks.rst](doc/blocks.rst). Every block is one hand-written subcircuit in
circuits/, each device with the reason for its size beside it, and circuits/lane.spice joins them with
estimated wire loads. clkmux is drawn, and its extraction replaces it in the sign-off benches.

## Logic

The logic is synthesisable SystemVerilog in rtl/, with one top, tx_logic, on CK312 and the WCLK it
divides from it. ser16to8 and prbs7 are as in the first lane. RST sets every flop at once, and a
two-flop synchroniser on CK312 (resetsync) releases them together on the second CK312 rise after it
falls. The register block is an 8-bit
synchronous port on WCLK:

| Address | Register | Fields (reset value) |
|---|---|---|
| 0 | CONTROL | bit 0 PRBS enable (0), bit 1 driver enable (1), bit 2 DCC override enable (0), bit 3 restart calibration (self-clearing), bit 4 output polarity (0) |
| 1 | POST | post code 0 to 13 (12); larger values are held at 13 |
| 2 | DCC_OVERRIDE | code used while the override is enabled (128) |
| 3 | STATUS | bit 0 READY, bit 1 DCC_DONE, bit 2 DCC_FAIL, bit 3 time-out (read only) |
| 4 | DCC_CODE | code found (read only) |

After reset the sequencer waits 256 word clocks for the bias and the sensor filter, then runs the
chopped search (dccsearch). The first search runs with CHOP low, the second with CHOP high, and the
decision to raise the code is CMP XOR CHOP. Each search is an 8-step successive approximation, MSB
first, that ends with a bracket: its code c and c + 1, between which its own null lies. Every decision
waits 64 word clocks for the filter, then takes comparator votes until one side leads by 5 or 95
votes are in, so a clear input costs 5 votes and one within the comparator's noise gets as many as it
needs. The bracket is then confirmed one whole code outside it, at c - 1 (must raise) and c + 2 (must
lower), where a noisy comparator still has a code of margin. A failed confirmation moves the bracket
one code that way and confirms again, at most three times, and a bracket whose confirmation codes
would leave codes 1 to 254 fails. The two codes may differ by at most the spread limit (23
codes, set below), and the code applied is the mean of the two nulls, (c1 + c2 + 1)/2, with a
half-way mean taken down. Nothing is checked at the mean, where both chop states agree whenever the
comparator's offset exceeds a step. A failed attempt retries, and at 4096 word clocks from reset the
logic sets DCC_FAIL and parks the code at the last mean. Calibration takes 1638 word clocks with a
quiet comparator (256 settle and two searches of ten decisions of 69), and 1670 to 1750 on average
with the logic bench's noise. The DAC code decodes to SIGN, seven thermometer lines of 16 LSB and
four binary lines, with code 0 decoded as code 1 because the magnitude stops at 127. Assertions hold
the codes in range, confirmations inside codes 1 to 254, CHOP still within a search, DCC_DONE and
DCC_FAIL never both set, and the end of calibration within 4096 word clocks.

The spread limit must hold every offset the model bench runs, the larger of 10 mV and 4 sigma of the
comparator's measured offset (4 x 1.12 mV), at the corner where the sensor gives the fewest
millivolts a code. That is fast, at 1.01 mV a code on its 50 % table: 10 mV a side puts the two
searches 19.7 codes apart, and 3 codes more cover a bracket that noise has moved, so the limit is 23.
The logic bench's must-fail offset comes from the limit: the least offset, on a 0.5 mV grid, that
puts the searches 4 codes past it on every table the bench runs, which is 18.5 mV on today's typical
and fast tables.

### Logic flow

`make flow` takes tx_logic through the kit's stock OpenROAD flow (flow/, about 8 minutes on 3 cores):
synthesis from rtl/ with read_slang, floorplan, placement, clock tree, routing and finish, with the
slow and fast Liberty repaired together and a 5 % derate, early and late. One OpenROAD session for
each Liberty corner then times the routed layout with the flow's extraction (6_final.spef) and that
corner's view alone, and the typical one also gives power. Bench flow of signoff/tx.toml runs the
same, and fails when its clock-to-output differs from the committed flow/clock_to_output.txt by more
than 10 ps. The flow's `make lvs` is left out because it fails as installed, so the layout is not
checked against the netlist. flow/README.md lists the settings and the tool traps met.

The SDC (flow/tx_logic.sdc) puts CK312 at 312.5 MHz on its port and WCLK, divided by 2, on the
inverter after the /2 flop. Ports are timed as the slice uses them, with the word clock's ports
counted from the WCLK port once the tree is built:

| Ports | Against | Max / min delay (ns) | Why |
|---|---|---|---|
| ADDR, WDATA, WE (in), RDATA (out) | WCLK port | 1.92 / 0.1 in, 1.92 / -0.1 out | host register on WCLK, 30 % of the word clock each side |
| DATA (in) | WCLK port | 1.0 / 0.1 | the core's flop and route; the word is taken one CK312 period later |
| CMP (in) | WCLK port | 2.0 / 0.3 | strobe to CMP is at most 1.56 ns at slow on the sensor bench |
| SIGN, DCCT, DCCB, CHOP, POSTT, DRVEN (out) | WCLK port | 0.5 / 0 | static controls, one word clock less the wire |
| SER (out) | CK312 port | 0.3 / -0.1 | setup and hold of the 8:4 stage's masters, with CK312 skew |
| RST (in) | none | false path | asynchronous; it sets only the reset synchroniser, whose release to every flop is timed as recovery and removal |

SER carries 14 fF (a mux2cmos input and 10 fF of wire), WCLK 26 fF (the duty sensor's strobe, wire
and the core's tree) and the other outputs 10 fF.

These figures are from `signoff sim signoff/tx.toml flow --corner typ` on this tree (routed layout,
the flow's extraction):

| Figure | Slow | Fast | Typical | Limit |
|---|---|---|---|---|
| Worst setup slack (ns) | 0.055 | 1.307 | 0.858 | at least 0 at slow and fast |
| Worst hold slack (ns) | 0.143 | 0.109 | 0.120 | at least 0 at slow and fast |
| Routing violations | 0 | | | 0 |
| CK312 to SER, earliest to latest (ps) | 605 to 696 | 257 to 296 | 380 to 441 | |
| CK312 to WCLK, earliest to latest (ps) | 1331 to 1536 | 559 to 650 | 838 to 974 | |

The layout holds 1371 cells (fill left out) with 134 flops on a 40,389 um2 core, and the bench took
843 CPU seconds. Setup at slow is set by DATA, which the core launches on WCLK and the 16:8 stage
takes on the next CK312 rise. RST is asynchronous, but div2cmos gives CK312's first rise 0.2 to 0.65
ns after RST falls, sooner than the routed reset tree (about 0.7 ns at typical) reaches every flop.
So RST sets only a two-flop synchroniser on CK312 (rtl/resetsync.sv), which releases every other flop
on the second CK312 rise, and the flow times that release as recovery and removal (0.47 and 0.81 ns
of slack at slow).

The logic draws 3.53 mW at typical in that run, with every input toggling 0.1 times a clock period and
the registers' activity propagated. This is not part of the lane's energy figure, 15.80 pJ/bit (about
39.5 mW) at typical block by block in the sign-off run. Added to it, the logic would bring 1.41 pJ/bit
more.

The lane's wrappers (benches/tx_cosim.sv, benches/lane_cosim.sv) delay SER by the latest CK312 to SER
figure of the lane's corner and WCLK and the static controls by the latest CK312 to WCLK figure, read
from flow/clock_to_output.txt. The lane takes typical Liberty at typ, slow at slow, fast at fast, and
slow at cold as well, because the kit has no slow Liberty at -40 C. Against the earlier flat 0.3 ns
estimate, the lane's eye moved by 1 mV or less and its even/odd by 0.7 ps at cold and 0.2 ps or less
elsewhere, in the sign-off run.

## Model

The real-number model in model/ is SystemVerilog that Icarus (or Verilator, for the logic bench's long
batches) runs around the real tx_logic. The clock
buffer is a table from code to even/odd at the main mux output, measured at the same corner with the
lane's own 42 % clock and loads (dcc_clock.sv). The sensor is its two-pole filter of the difference
of the CK and CKB averages, Vdiff = gain x evenodd + zero, updated each word clock, and a comparator
with its offset whose inputs CHOP swaps (dcc_sensor.sv). ngspice's devices are silent in transient,
so the comparator's noise enters the model as two seeded terms, sized from the schematic's noise
estimate (doc/comparator.rst): a Gaussian drawn at every strobe for the preamplifier and the
StrongARM, and the filter resistors' noise, which the slow pole holds across strobes. Both are zero
unless a run asks for them. The far-end signal is the superposition of
the driver's measured pulse response through pads and channel, with a main weight of (48 - k)/48 and
an inverted post weight of k/48 one UI later, and odd bits moved by the residual even/odd (farend.sv).
`python3 -m slotdriver.model` measures every parameter at the corner, runs the search and prints the
code, the word clocks to DCC_DONE (4097 when it ends in DCC_FAIL), the predicted even/odd and eye, and
a dual-Dirac estimate of the horizontal margin at 1e-12 with 1.2 ps rms of random jitter. The bit
error rates behind that estimate come from the model alone: a transistor run of 128 bits proves no
low error rate, and ngspice's devices are silent in transient.

The logic's calibration on the model at typical, with the committed 42 % clock table of the extracted
clkmux and +5 mV of comparator offset, no noise, is plotted below (`make figures`, model). Each search
ends with its two confirmations, one code below and two above its bracket. The CHOP-low search ends
at code 41 and the CHOP-high search at 33, and their mean, code 37, is applied after 1638 word clocks,
against a null at code 37.44.

![Duty training on the model at typical](doc/img/training_typ.png)

The dual-Dirac bathtub of the model's far-end eye at typical, at code 37 with 1.2 ps rms of random
jitter, opens 0.812 UI at 1e-12 (`make figures` on the model bench's run folder of the sign-off run at
typical, an estimate from the model).

![Bathtub of the far-end eye at typical](doc/img/bathtub_typ.png)

## Benches

Every bench circuit is a plain ngspice deck in benches/, which `python3 -m slotdriver.run` runs by hand
at a corner. The Python of a command bench only adds the corner, the stimulus and the measurements,
reads the corner's models from `$SIGNOFF_HEADER` and the cells from `$SIGNOFF_NETLIST` under sign-off,
prints its CPU time (cpu_s), and exits non-zero on a missing file, an unknown corner or a failed
simulation. Every bench biases its block from the slice's bias block, with IREF 100 uA through 50
ohm, and loads it with its real next stage.

| Bench | What it runs | Figures |
|---|---|---|
| model (command) | The clkmux code table with the lane's own 42 % clock and loads (every 16th code and the codes around the null, benches/clkmux_trim.spice), the sensor's gain, zero, comparator offset and poles (benches/sensor_offset.spice), the driver's pulse through pads and channel (benches/pulse.spice), then tx_logic's search on the real-number model with 0 and plus and minus the larger of 10 mV and 4 sigma of the comparator's offset, and on the table shifted by plus and minus 3 sigma of dccmc's untrimmed spread with plus and minus 4 sigma of offset, and the far-end eye of the model | cal_cycles (worst of the offset runs), code, low, high and spread of each run, cal_cycles_shifted, evenodd_ps, eye_height_mv, eye_width_ui, margin_ui with jitter_rms_ps |
| lane (command) | The model bench, then the whole transistor lane (benches/lane.spice) at the code found, with tx_logic in d_cosim, pads, channel and far-end receiver (100 ohm, 200 fF a side), 128 bits after settling | bit_errors, bits_checked, eye_height_mv, eye_width_ui, energy_pj with each block's power, model_eye_error_pct, evenodd_ps beside evenodd_predicted_ps, ck_duty_pct, nbias_drift_mv, clock frequencies |
| trim (command) | clkmux loaded as in the lane with 42 % and 58 % clocks: every 16th code, then one code at a time round each null, and a DC sweep of the DAC (benches/dccdac_sweep.spice) | residual42_ps, residual58_ps, step_ps, reversals, stage1_edge_ps, null42_rail_codes, null58_rail_codes |
| deemph (deck) | Predriver, driver and pads, 100 ohm and 200 fF a side at the near-end pad, post codes 0 to 13 in one transient | max_db, step_db, reversals |
| rloss (deck) | Differential return loss of driver, pads and ESD to 1.25 GHz at post code 12, in two data states | min_db |
| handoff (command) | Clock buffer at the untrimmed code with the 42 % clock, dividers, CMOS tree, both CMOS-input latches, and the predriver, driver and pads as the muxes' load (benches/handoff.spice) | setup_ps, hold_ps |
| dccmc (command, 20 mismatch samples at typical) | Each sample's code table, sensor zero and comparator offset, its code from tx_logic's search on the model, then one transient at that code | evenodd_trimmed_ps, evenodd_untrimmed_ps, code, low, high, spread, offset_mv (its sigma over the samples is row comparator_offset_sigma), zero_mv |
| logic (command) | tx_logic around the model's clock buffer and sensor, on the typical and fast tables: per corner 21 cases that must calibrate within one code of the null, 6 at the must-fail offset, a clock past the rail and a stuck-low and stuck-high comparator, each once without noise in Icarus and in Verilator; then every case but the stuck ones with comparator noise in Verilator, 40 runs each and 1000 at fast 42 %, fast 58 % and typical 50 %, each run with its own seed | failures, cases, noise_mv, slow_noise_mv, spread_limit, must_fail_offset_mv, worst_false_fail_bound_pct, far_codes, and a line for each noisy condition |
| reset (command) | tx_logic in Icarus from power-up with every flop unknown | unknown_outputs |
| flow (command) | tx_logic through the stock OpenROAD flow, then one timing session for each of the slow, fast and typical Liberty on the routed layout and its extraction; the clock-to-output is compared with flow/clock_to_output.txt | setup and hold slack at each, route_violations, power_typ_mw, cells, flops, core_area_um2, CK312 to SER and to WCLK, earliest and latest |
| benches/channel_loss.spice | .ac of the channel with 100 ohm terminations | loss_db at 1.25 GHz |
| unit decks in benches/ | each block with its next stage as load | swings, currents, delays |

The bench clock is 1.25 GHz at 42 % duty with 50 ps edges, through 50 ohm. In the lane, tx_logic runs
in ngspice's d_cosim with Icarus inside a simulation-only wrapper (benches/tx_cosim.sv). CK312, RST and
CMP enter through adc_bridges, and SER, WCLK, SIGN, DCCT, DCCB, CHOP, POSTT and DRVEN leave through
dac_bridges with 80 ps edges, after the routed logic's clock-to-output at the lane's corner (Logic flow). A
register writer stands for the switch: after reset it writes CONTROL with PRBS, the driver and the
override enabled, so that PRBS data leaves as early as it can, and then DCC_OVERRIDE with the code
found on the model. The lane prints when the DCC lines reach the code (dcc_settled_ns), which must be
before the check window opens at 45 ns. tx_logic keeps its settle count
of 256 word clocks (no shortened count is used), so its own search does not start within the lane's
97.4 ns. The window holds 128 bits, every PRBS7 pattern once, and the deck runs with `set xtrtol=7`,
since ngspice otherwise puts trtol at 1 in a deck with XSPICE devices.

## Channel

channel/channel.spice is the bench's own model of about 1 m of FR4-class stripline, 100 ohm
differential, with skin and dielectric loss fitted by RL and RC branches in 40 lumped sections, the
delay carried by ideal T lines (rel=10), and a package (1 nH, 0.3 pF) at each end. It is generated by
`python3 -m slotdriver.channel --netlist`. Its loss is 14.0 dB at 1.25 GHz, and its transient pulse
matches an FFT of its S21 from .ac within 0.02 % of the peak (tests/test_channel.py). No compliance
with a standard is claimed.

![Channel loss](doc/img/channel_loss.png)

## Records

- [doc/datasheet.rst](doc/datasheet.rst): pins, registers, operating conditions, every row at each
  corner with its run, the budget beside the measurements, and the plots.
- [doc/design_review.rst](doc/design_review.rst): each finding of the design review with its fix and
  the test or run that covers it.
- [doc/failures.rst](doc/failures.rst): the design failures met so far, with cause and fix.
- [doc/layout.rst](doc/layout.rst): the drawn clkmux, its floorplan, checks and extracted wiring.
- [doc/trim.rst](doc/trim.rst), [doc/dccmc.rst](doc/dccmc.rst), [doc/headroom.rst](doc/headroom.rst)
  and [doc/corners.rst](doc/corners.rst): the trim code law, the mismatch study, the operating-point
  report and the crossed corners, each with the run that made it.
- [signoff/pending](signoff/pending): every row, bench, fault and part not met or not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and lane.spice, the top |
| layout/ | the klayout.db script that draws clkmux |
| channel/ | the channel model |
| benches/ | plain ngspice decks and the d_cosim wrapper |
| rtl/ | synthesisable SystemVerilog of the logic |
| flow/ | the stock OpenROAD flow's settings, SDC and hooks for the logic, and its clock-to-output table |
| model/ | real-number SystemVerilog model of the clock buffer, sensor and far-end signal |
| slotdriver/ | the Python package: bench commands, measurements, the model runner, budget, channel |
| tests/ | pytest tests, with own inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | block ports, review table, failures and plots |
