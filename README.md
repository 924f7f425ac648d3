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

RESULTS_TABLE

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

DESIGN_SECTIONS
