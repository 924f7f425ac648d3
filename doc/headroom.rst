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

The tables were made by ``make headroom`` on the schematic with the kit's models (cpu_s = 93 for the
four corners). The currents and Vds come from the PSP model's own operating-point outputs (``ids``,
``vds`` and ``vdss``). The swing is the difference between the two outputs of a pair in its held
state.

Tail current
------------

Current of each tail in mA, against the current it is sized for at typical:

=======================  ======  =====  =====  =====  =====
tail                     design  typ    slow   cold   fast
=======================  ======  =====  =====  =====  =====
bias line units          1.20    1.20   1.12   1.17   1.24
clkbuf first stage       0.50    0.49   0.47   0.47   0.51
clkbuf limiter           0.80    0.82   0.90   0.81   0.84
clkbuf output stage      2.70    2.87   2.67   2.78   2.98
mux2cml main             1.20    1.19   0.93   1.05   1.44
mux2cml post             1.20    1.19   0.93   1.05   1.44
div2cml master           0.60    0.60   0.60   0.59   0.62
div2cml slave            0.60    0.61   0.61   0.60   0.63
cml2cmos                 0.40    0.34   0.26   0.29   0.39
latch 1                  0.60    0.58   0.52   0.54   0.61
latch 2                  0.60    0.58   0.52   0.54   0.61
latch 3                  0.60    0.60   0.58   0.58   0.62
latch 4                  0.60    0.58   0.52   0.54   0.61
latch 5                  0.60    0.60   0.58   0.58   0.62
predriver main           4.25    4.41   3.83   4.09   4.78
predriver post           1.15    1.22   1.23   1.21   1.25
driver fixed units (35)  10.15   10.46  10.03  10.10  10.81
driver unit on main      0.29    0.30   0.29   0.29   0.31
driver unit on post      0.29    0.30   0.29   0.29   0.31
=======================  ======  =====  =====  =====  =====

The driver's switched units are shown one of each kind: at post code 12 unit 12 feeds the main pair
and units 0 to 11 the post pair.

Tail voltage
------------

Vds of each tail in V:

=======================  =====  =====  =====  =====
tail                     typ    slow   cold   fast
=======================  =====  =====  =====  =====
bias line units          0.346  0.233  0.241  0.441
clkbuf first stage       0.323  0.233  0.216  0.409
clkbuf limiter           0.431  0.319  0.314  0.515
clkbuf output stage      0.323  0.226  0.226  0.414
mux2cml main             0.185  0.136  0.123  0.244
mux2cml post             0.185  0.136  0.123  0.244
div2cml master           0.361  0.256  0.256  0.451
div2cml slave            0.378  0.265  0.271  0.469
cml2cmos                 0.207  0.146  0.128  0.293
latch 1                  0.282  0.206  0.189  0.365
latch 2                  0.282  0.206  0.189  0.365
latch 3                  0.341  0.245  0.238  0.429
latch 4                  0.282  0.206  0.189  0.365
latch 5                  0.341  0.245  0.238  0.429
predriver main           0.247  0.186  0.170  0.313
predriver post           0.391  0.268  0.285  0.482
driver fixed units (35)  0.334  0.240  0.228  0.420
driver unit on main      0.334  0.240  0.227  0.420
driver unit on post      0.335  0.242  0.227  0.420
=======================  =====  =====  =====  =====

Vds - Vdsat of each tail in V, with Vdsat from the model:

=======================  ======  ======  ======  ======
tail                     typ     slow    cold    fast
=======================  ======  ======  ======  ======
bias line units          0.016   -0.224  -0.037  0.171
clkbuf first stage       -0.007  -0.224  -0.062  0.139
clkbuf limiter           0.101   -0.137  0.035   0.246
clkbuf output stage      -0.007  -0.230  -0.052  0.145
mux2cml main             -0.145  -0.320  -0.155  -0.025
mux2cml post             -0.145  -0.320  -0.155  -0.025
div2cml master           0.031   -0.200  -0.022  0.182
div2cml slave            0.047   -0.191  -0.008  0.199
cml2cmos                 -0.124  -0.311  -0.150  0.024
latch 1                  -0.049  -0.250  -0.089  0.095
latch 2                  -0.049  -0.250  -0.089  0.095
latch 3                  0.010   -0.212  -0.040  0.159
latch 4                  -0.049  -0.250  -0.089  0.095
latch 5                  0.010   -0.212  -0.040  0.159
predriver main           -0.083  -0.271  -0.108  0.043
predriver post           0.061   -0.188  0.007   0.212
driver fixed units (35)  0.004   -0.217  -0.050  0.150
driver unit on main      0.004   -0.217  -0.052  0.150
driver unit on post      0.004   -0.215  -0.052  0.150
=======================  ======  ======  ======  ======

Swing
-----

Single-ended swing of each output pair in its held state, in V:

==================  ======  =====  =====  =====  =====
output              design  typ    slow   cold   fast
==================  ======  =====  =====  =====  =====
clkbuf first stage  0.36    0.350  0.366  0.363  0.326
clkbuf limiter      0.55    0.542  0.620  0.600  0.500
clkbuf output (CK)  0.64    0.675  0.698  0.713  0.630
mux2cml main        0.66    0.633  0.549  0.628  0.651
mux2cml post        0.66    0.633  0.549  0.628  0.651
div2cml             0.66    0.668  0.740  0.715  0.619
latch 1             0.66    0.631  0.627  0.643  0.602
latch 2             0.66    0.631  0.627  0.643  0.602
latch 3             0.66    0.658  0.704  0.696  0.613
latch 4             0.66    0.631  0.627  0.643  0.602
latch 5             0.66    0.658  0.704  0.696  0.613
predriver main      0.67    0.699  0.658  0.706  0.685
predriver post      0.67    0.720  0.796  0.774  0.666
==================  ======  =====  =====  =====  =====

Reading the tables
------------------

The driver, its units and the bias line sit at the same Vds at every corner, because the bias block
copies the reference at the driver's tail voltage. The driver's tails give 10.0 to 10.8 mA in the
fixed units and 0.29 to 0.31 mA a switched unit, within 7 % of design at every corner.

The other tails sit lower, and lose current at slow and cold where NBIAS is highest. The mux2cml
tails are the lowest, at 0.12 to 0.24 V under a select pair and a data pair, and give 0.93 mA at
slow and 1.05 mA at cold against 1.2 mA, which leaves the main mux 0.55 V of swing at slow. The
holding latches (1, 2 and 4 in this state) give 0.52 mA at slow, still with 0.63 V of swing.
cml2cmos drops to 0.26 mA at slow, and the predriver's main tail to 3.8 mA. At fast the same tails
run high: the muxes give 1.44 mA.

Vds - Vdsat is the PSP model's own saturation voltage, and it is negative for most tails at slow
while their currents stay within 15 % of design. In moderate inversion the model's Vdsat lies above
the knee of the output curve, so the current against design is the better measure of a starved tail.
The swing column is the one the next stage sees. Every latch and divider output holds at least 0.60 V
at every corner, above the 0.55 V a CML latch needs. The limiter's 0.50 V at fast only drives the
output stage's gates, and the first stage's 0.33 to 0.37 V is set by design to leave room for the
trim offset.
