Headroom at the operating point
===============================

Every CML tail in the slice is a stack of 4u/1u NMOS units on the gate line NBIAS, and every CML
load is rppd, so the swing is the tail current times the load. The bias block sets NBIAS so that a
line unit carries its share of the reference at about the Vds of the driver's tails. A tail that sits
at another Vds copies a different current, and one pushed below its knee loses current and with it
swing. This page holds the operating point of every tail and every CML swing of the lane at the four
locked corners, on the schematic.

How it is made
--------------

``make headroom`` runs ``python3 -m slotdriver.headroom --out build/run/headroom``, which runs the
plain deck ``benches/headroom.spice`` once a corner and prints the tables below. The deck holds the
bias block, clkmux at code 128, div2cml, cml2cmos, the five retiming latches, the predriver, the
driver at post code 12 and both pads, wired as in the lane, with a 100 ohm load between the pads. E
is high and O low at CMOS level. A DC solution would leave the divider's holding latch balanced, so
the clock runs for twelve cycles from a set divider state, then CKP is held high and the report takes
the last point. With CK high, latches 1, 2 and 4 hold and latches 3 and 5 pass their input.

The tables were made by ``make headroom`` on the schematic with the kit's models (cpu_s = 38 for the
four corners), before clkmux was drawn. Its extraction adds only capacitance, and at code 128 the
DAC steers no current into the clock buffer, so neither the drawing nor the DAC reference's later
cut from 25 to 23 uA moves these figures. The same command, run again once the driver's switched
units had become segments, gave every other figure unchanged and the two segment rows below. Run
again with the DAC's reference rebuilt as a bias unit on LINEG, it gave the same tables (cpu_s =
56), the driver's 6-unit segment 1 mV lower in Vds - Vdsat at fast. Run again after the retiming
latches' regenerative pairs went from 6 to 10 um (cpu_s = 19), it gave the holding latches' rows
below and moved no other figure by more than a unit of its last digit. The
currents and Vds come from the PSP model's own operating-point outputs (``ids``, ``vds`` and
``vdss``). The swing is the difference between the two outputs of a pair in its held state.

Tail current
------------

Current of each tail in mA, against the current it is sized for at typical:

===========================  ======  =====  =====  =====  =====
tail                         design  typ    slow   cold   fast
===========================  ======  =====  =====  =====  =====
bias line units              1.20    1.21   1.15   1.18   1.26
clkbuf first stage           0.50    0.50   0.48   0.47   0.52
clkbuf limiter               0.80    0.83   0.93   0.82   0.86
clkbuf output stage          2.70    2.89   2.72   2.79   3.02
mux2cml main                 1.20    1.33   1.13   1.24   1.51
mux2cml post                 1.20    1.33   1.13   1.24   1.51
div2cml master               0.60    0.61   0.61   0.60   0.63
div2cml slave                0.60    0.61   0.62   0.60   0.63
cml2cmos                     0.40    0.34   0.27   0.29   0.40
latch 1                      0.60    0.60   0.59   0.58   0.63
latch 2                      0.60    0.60   0.59   0.58   0.63
latch 3                      0.60    0.60   0.59   0.59   0.63
latch 4                      0.60    0.60   0.59   0.58   0.63
latch 5                      0.60    0.60   0.59   0.59   0.63
predriver main               4.25    4.45   3.90   4.10   4.87
predriver post               1.15    1.23   1.25   1.21   1.28
driver fixed units (35)      10.15   10.52  10.39  10.16  10.97
driver segment of 1 on main  0.29    0.30   0.30   0.29   0.31
driver segment of 6 on post  1.74    1.80   1.78   1.75   1.88
===========================  ======  =====  =====  =====  =====

The driver's switched segments are shown one of each kind: at post code 12 the segment of 1 unit
feeds the main pair and the segments of 2, 4 and 6 units the post pair. A segment is one instance
that carries all its units, so the segment of 6 draws six units' current.

Tail voltage
------------

Vds of each tail in V:

===========================  =====  =====  =====  =====
tail                         typ    slow   cold   fast
===========================  =====  =====  =====  =====
bias line units              0.347  0.226  0.241  0.440
clkbuf first stage           0.322  0.226  0.215  0.406
clkbuf limiter               0.429  0.307  0.312  0.512
clkbuf output stage          0.321  0.218  0.224  0.410
mux2cml main                 0.226  0.163  0.159  0.296
mux2cml post                 0.226  0.163  0.159  0.296
div2cml master               0.359  0.246  0.254  0.447
div2cml slave                0.376  0.254  0.268  0.464
cml2cmos                     0.206  0.141  0.127  0.290
latch 1                      0.332  0.231  0.231  0.418
latch 2                      0.332  0.231  0.231  0.418
latch 3                      0.339  0.235  0.236  0.425
latch 4                      0.332  0.231  0.231  0.418
latch 5                      0.339  0.235  0.236  0.425
predriver main               0.249  0.180  0.169  0.322
predriver post               0.391  0.255  0.282  0.487
driver fixed units (35)      0.334  0.235  0.227  0.417
driver segment of 1 on main  0.333  0.235  0.226  0.417
driver segment of 6 on post  0.333  0.235  0.226  0.417
===========================  =====  =====  =====  =====

Vds - Vdsat of each tail in V, with Vdsat from the model:

===========================  ======  ======  ======  =====
tail                         typ     slow    cold    fast
===========================  ======  ======  ======  =====
bias line units              0.016   -0.244  -0.038  0.168
clkbuf first stage           -0.009  -0.244  -0.064  0.134
clkbuf limiter               0.098   -0.163  0.033   0.241
clkbuf output stage          -0.010  -0.252  -0.055  0.138
mux2cml main                 -0.105  -0.307  -0.120  0.024
mux2cml post                 -0.105  -0.307  -0.120  0.024
div2cml master               0.028   -0.224  -0.025  0.175
div2cml slave                0.044   -0.216  -0.011  0.193
cml2cmos                     -0.125  -0.329  -0.152  0.018
latch 1                      0.001   -0.239  -0.048  0.146
latch 2                      0.001   -0.239  -0.048  0.146
latch 3                      0.008   -0.235  -0.043  0.153
latch 4                      0.001   -0.239  -0.048  0.146
latch 5                      0.008   -0.235  -0.043  0.153
predriver main               -0.082  -0.290  -0.110  0.050
predriver post               0.060   -0.215  0.003   0.215
driver fixed units (35)      0.002   -0.235  -0.052  0.146
driver segment of 1 on main  0.002   -0.235  -0.054  0.145
driver segment of 6 on post  0.002   -0.235  -0.054  0.145
===========================  ======  ======  ======  =====

Swing
-----

Single-ended swing of each output pair in its held state, in V:

==================  ======  =====  =====  =====  =====
output              design  typ    slow   cold   fast
==================  ======  =====  =====  =====  =====
clkbuf first stage  0.36    0.352  0.376  0.365  0.331
clkbuf limiter      0.55    0.546  0.641  0.605  0.509
clkbuf output (CK)  0.64    0.679  0.712  0.716  0.639
mux2cml main        0.66    0.728  0.682  0.744  0.738
mux2cml post        0.66    0.728  0.682  0.744  0.738
div2cml             0.66    0.671  0.757  0.719  0.629
latch 1             0.66    0.659  0.712  0.695  0.621
latch 2             0.66    0.659  0.712  0.695  0.621
latch 3             0.66    0.661  0.720  0.699  0.622
latch 4             0.66    0.659  0.712  0.695  0.621
latch 5             0.66    0.661  0.720  0.699  0.622
predriver main      0.67    0.706  0.683  0.709  0.699
predriver post      0.67    0.725  0.816  0.779  0.678
==================  ======  =====  =====  =====  =====

Reading the tables
------------------

The driver, its units and the bias line sit at the same Vds at every corner, because the bias block
copies the reference at the driver's tail voltage. The driver's tails give 10.2 to 11.0 mA in the
fixed units and 0.29 to 0.31 mA a switched unit, within 8 % of design at every corner.

The other tails sit lower, and lose current at slow and cold where NBIAS is highest. The mux2cml
tails are the lowest, at 0.16 to 0.30 V under a select pair and a data pair. With data pairs of
16 um they give 1.13 mA at slow and 1.24 mA at cold against 1.2 mA, which leaves the main mux 0.68
V of swing at slow (8 um pairs gave 0.93 mA and 0.55 V there). The holding latches (1, 2 and 4 in
this state) give 0.59 mA at slow with 0.71 V of swing, since their 10 um regenerative pairs leave
the tail 0.23 V. cml2cmos drops to 0.27 mA at slow,
and the predriver's main tail to 3.9 mA. At fast the same tails run high: the muxes give 1.51 mA.

Vds - Vdsat is the PSP model's own saturation voltage, and it is negative for most tails at slow
while their currents stay within 15 % of design. In moderate inversion the model's Vdsat lies above
the knee of the output curve, so the current against design is the better measure of a starved tail.
The swing column is the one the next stage sees. Every latch and divider output holds at least 0.60 V
at every corner, above the 0.55 V a CML latch needs. The limiter's 0.50 V at fast only drives the
output stage's gates, and the first stage's 0.33 to 0.37 V is set by design to leave room for the
trim offset.
