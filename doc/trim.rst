Duty trim code law
==================

The first clkbuf stage has a pole of about 100 ps, and dccdac steers an offset current into one of its
two loads, which moves the stage's crossings and so the duty of CK. The code is 8-bit offset binary.
Code 128 adds nothing, codes above it steer into DACP and codes below it into DACN, and code 0
decodes as code 1. Even/odd at the main mux output falls as the code rises, so a 42 % clock, which
reads about -154 ps at code 128, is nulled near code 49 at typical and a 58 % clock near code 206.

The DAC has 7 thermometer cells of 16 LSB and 4 binary cells. Each cell is cascoded and steered
between MAG and VDD, so a code change moves neither the cell drains nor the LSB gate line, and the
code law can be stepped every 2 ns in a transient. The LSB line is fed from one bias unit on NBIAS
whose drain is held by a cascode on the bias block's LINEG, exactly as the bias line's own units are,
and a 16:4 PMOS mirror passes a quarter of that unit's 100 uA to the line's 17-unit diode. One LSB is
about 1.45 uA at typical, 2.7 to 3.0e-3 of the first stage's tail at every corner (Gain against
temperature, below).

Trim bench
----------

The trim bench (`python3 -m slotdriver.trim`, bench trim of signoff/tx.toml) runs the deck
benches/clkmux_trim.spice. It holds clkmux as the lane loads it: the five retiming latches wired as
in the lane, div2cml, dutysense on the clock pins, the predriver on both muxes with the driver, pads
and a 100 ohm receiver behind it, and the lane's estimated wire loads. Everything is biased from the
bias block with IREF through 50 ohm, and the bench clock, E and O and the code lines are fed through
50 ohm with real edges. E is held high and O low, so the main mux sends 1010 with the even bit high.

The code lines come from a stimulus include that the bench writes into its run folder. The committed
benches/clkmux_trim_stimulus.spice steps through every 16th code with a 42 % clock, so the deck also
runs by hand (`python3 -m slotdriver.run benches/clkmux_trim.spice --corner typ`). Each code holds
2 ns, and its even/odd and its CK minus CKB average (vdiff) are taken over the mux output's whole
periods from 0.4 ns after the change to 0.2 ns after the next one.

For each of the 42 % and 58 % clocks the bench runs:

1. a transient through every 16th code (0 to 240, and 255);
2. a transient stepping one code at a time from six codes below the null that the first one gives
   to two above it, and a second one if those miss it;
3. a DC sweep of dccdac into the clock buffer's first stage (benches/dccdac_sweep.spice), once for
   both clocks, which gives the DAC's output current at every code.

Both transients take a largest time step of 10 ps. Against 5 ps in the fine runs, the least
even/odd moved by 0.37 ps at most over both clocks at the four corners (doc/runtime.rst).

The residual is the least magnitude of even/odd in step 2. The step and reversals over codes 1 to 255 scale each
pair of adjacent codes' current difference from the sweep by the gain d(evenodd)/d(current) of the
16-code interval of step 1 that holds them. A reversal is a rising step larger than 0.1 ps. A code
change leaves a tail of a few percent of its size that decays over several ns, so a coarse code reads
a few ps towards the code before it. That offset is nearly the same at every coarse code and leaves
the gains alone, but it moves the coarse null by up to six codes, which the fine codes cover.

Results
-------

Bench trim in the clean-clone sign-off run of c7e1040 (`signoff run signoff/tx.toml`, the same bench
as `signoff sim signoff/tx.toml trim --corner typ,slow,cold,fast`), clkmux extracted (the folded
netlist of Drawn clkmux), 50 ps bench clock edges, fine runs at 10 ps:

=========================================  =======  =======  =======  =======  =======
Figure                                     Typical  Slow     Cold     Fast     Limit
=========================================  =======  =======  =======  =======  =======
residual, 42 % clock (ps)                  0.47     0.12     0.39     0.27     5
residual, 58 % clock (ps)                  0.62     0.28     0.71     0.49     5
largest step, codes 1 to 255 (ps)          2.73     3.54     2.95     2.29     5
reversals                                  0        0        0        0        0
null code, 42 % clock                      48.80    54.96    50.17    42.14
null code, 58 % clock                      206.3    199.7    204.4    213.5
codes from null to rail, 42 % clock        47.8     54.0     49.2     41.1
codes from null to rail, 58 % clock        48.7     55.3     50.7     41.6
first stage 20-80 % (ps)                   152      172      166      135
DAC LSB (uA)                               1.445    1.340    1.298    1.544
CPU (s), in the sign-off run               189      170      204      203
=========================================  =======  =======  =======  =======  =======

The same bench on the branch before it was merged, one corner a command and without the
comparator's threshold cells, gave the same figures but at cold (0.31 and 0.98 ps of residual, step
2.96 ps, 58 % null 204.5). The cause of that difference was not looked into. It is of the size that
the decks' unsettled start gives (signoff/pending, table-settling).

Every trim row is met at every corner. Hand runs of the same bench on the schematic
(``python3 -m slotdriver.trim --corner C``) gave largest steps of 2.15, 2.60, 2.20 and 1.88 ps and 42 %
nulls at codes 38.4, 46.9, 39.9 and 30.7, so the drawn block's wiring makes the law 11 to 13 % steeper
in the middle of the range and the largest step 22 to 36 % larger.

The slow corner has about 1.5 times the fast corner's gain, so it sets the step and the fast corner
sets the range. The largest steps lie next to the rails, where the clock is far from either null.
At fast the 42 % null is 85.9 codes from code 128. The buffer's mismatch (10.5 ps sigma untrimmed in
dccmc) takes 17.5 codes at 3 sigma at the fast table's least gain below its null (1.80 ps a code),
and 4 sigma of the comparator's 1.12 mV offset takes 3.2 codes at 1.39 mV a code (CK minus CKB
averaged, as the sensor sees it). That is 106.6 of the 127 codes, with 20 to spare. Before the
change the same sum was about 125 codes.

The drawn block's own configuration runs the 42 % half of this bench with clkmux alone from
sign-off and its loads from circuits/ (`python3 -m slotdriver.trim --drawn`, bench trim of
signoff/clkmux.toml, row trim_range_42_drawn). Its one row is the residual, so it runs the coarse
transient only to code 96, which places the fine run on the same codes, and no DAC sweep; the step
and reversals on the same netlist are the slice's rows. In the clean-clone sign-off run of c7e1040 it
gave least even/odd of 0.47, 0.12, 0.39 and 0.27 ps at typical, slow, cold and fast, the same as the
slice's bench, and the configuration ended in SIGNOFF PASS.

The rail distance is counted from the null to code 1 or code 255, whichever is nearer (DR2). The
first stage's 20-80 % time is taken on DACP minus DACN at the best code (DR3); `--edge 25` and
`--edge 100` rerun the bench with the sharpest and slowest bench clock edges (next section).

Gain against temperature
------------------------

The trim gain used to double from cold to slow, the same process and supply 145 C apart. The run of
569e52b read 2.23, 2.23 and 4.50 ps a step at cold, typical and slow, and put the 42 % null at code
32.7 at cold and 62.5 at slow, so a part calibrated cold and run hot sat about 85 ps of even/odd
from its null (DR20, DR22). The table sets the figures of the clean-clone sign-off run of 0720b65
(before) beside those of the Results above (now), both from bench trim with clkmux extracted. The
tail is the first stage's XT1 at code 128 from ``make headroom`` (schematic, DC), which the change
leaves as it was.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10 10

   * - Term
     - Cold, before
     - Cold, now
     - Typical, before
     - Typical, now
     - Slow, before
     - Slow, now
   * - DAC LSB, differential (uA)
     - 1.039
     - 1.298
     - 1.244
     - 1.445
     - 1.424
     - 1.340
   * - first-stage tail (uA)
     - 474
     - 474
     - 498
     - 498
     - 482
     - 482
   * - LSB over tail (1e-3)
     - 2.19
     - 2.74
     - 2.50
     - 2.90
     - 2.96
     - 2.78
   * - even/odd a code at the main mux output, codes 240 to 255 (ps)
     - 1.74
     - 2.42
     - 1.78
     - 2.28
     - 3.69
     - 2.90
   * - largest step, codes 1 to 255 (ps)
     - 2.23
     - 2.96
     - 2.23
     - 2.73
     - 4.47
     - 3.54
   * - null code, 42 % clock
     - 32.63
     - 50.16
     - 36.97
     - 48.80
     - 62.29
     - 54.96
   * - null code, 58 % clock
     - 221.7
     - 204.5
     - 217.8
     - 206.3
     - 192.8
     - 199.7
   * - codes from null to rail, 42 % clock
     - 31.6
     - 49.2
     - 36.0
     - 47.8
     - 61.3
     - 54.0
   * - codes from null to rail, 58 % clock
     - 33.3
     - 50.5
     - 37.3
     - 48.7
     - 62.2
     - 55.3

Between cold and slow the 42 % null now moves by 4.8 codes (29.7 before) and the 58 % null by 4.8
codes (28.9 before). The step at slow is 1.20 times the one at cold, against 2.0 before.

The first stage is linear and its 20-80 % time, load and tail move by 3 % or less over these corners,
so its gain follows the DAC current as a share of its tail. Every tail copies NBIAS at the bias
line's own low Vds (about 0.23 V at ss), where a 4u/1u unit at 105 C is deep in triode and its
current follows Vds. The old reference, a 0.92 um device on NBIAS with its drain a PMOS diode drop
below VDD (0.34 to 0.40 V), drew 25 % more than a tail-like copy when hot and 7 % more when cold, and
its PMOS mirror ran out of Vds at -40 C and passed 89 % of the reference. So the LSB's share of the
tail rose by 1.35 from cold to slow.

The reference is now built as the bias block builds its own copies: one 4u/1u unit on NBIAS under
an 8u/1u cascode whose gate is the bias block's LINEG, which clkmux takes as a port. It sits at the
line's Vds and carries the line unit's current at every corner. The PMOS mirror is 16 fingers of
4u/1u against 4, so its output runs at about 6 uA a finger and saturates with 0.16 V, where NCAS
leaves it 0.20 V at cold. ``python3 -m slotdriver.run benches/dccdac_op.spice --corner C`` (schematic,
code 128) gives:

=====================================  =====  =======  =====  =====
Figure                                 Cold   Typical  Slow   Fast
=====================================  =====  =======  =====  =====
line unit, line current / 12 (uA)      97.9   100.6    96.0   105.1
reference XREF (uA)                    97.5   100.7    94.3   105.8
line unit Vds (V)                      0.241  0.347    0.226  0.440
XREF Vds (V)                           0.237  0.348    0.220  0.467
mirror output XPM (uA)                 22.8   24.9     23.2   26.5
XPM Vsd (V)                            0.198  0.441    0.392  0.516
XPM Vdsat (V)                          0.163  0.193    0.224  0.166
=====================================  =====  =======  =====  =====

The mirror passes 93 % of a quarter of the reference at cold and 99 to 100 % elsewhere, which leaves
the LSB's share of the tail 6 % lower at cold than at typical. With the share now nearly the same
at cold and slow, the rest of the difference at the rails comes after the first stage, where the
limiter and output stage limit less at 105 C, as the hand runs before the change found. The rail
gain at slow fell from 3.69 to 2.90 ps a code.

The LSB is about 2.9e-3 of the tail at typical, up from 2.5e-3, because a tail-like reference draws
less than the old one when cold and the fast corner sets the range. At fast the 42 % null, 3 sigma
of mismatch and 4 sigma of offset take 106.6 of the 127 codes (Results), and the largest step at slow
is 3.54 ps against the 5 ps limit. Scaled from these runs, a 10 % smaller LSB would take the slow
step to about 3.2 ps and leave about 10 codes of the range. That has not been run.

Bench clock edges
-----------------

The bench clock's 20-80 % edge is 50 ps in the lane and the sign-off run, and 25 ps and 100 ps bound
it. `make trimedges` runs the trim bench with both bounds at the four corners (schematic, four runs
at once, figures in build/run/trim-edgeE-CORNER/figures.txt). The column heads give the corner and
the edge in ps, and the figures are as the bench prints them:

=================================  ========  ========  ========  ========  ========  ========  ========  ========  =====
Figure                             Typ 25    Typ 100   Slow 25   Slow 100  Cold 25   Cold 100  Fast 25   Fast 100  Limit
=================================  ========  ========  ========  ========  ========  ========  ========  ========  =====
residual, 42 % clock (ps)          0.585     0.103     0.458     1.045     0.398     0.579     0.136     0.612     5
residual, 58 % clock (ps)          0.255     0.334     0.796     0.054     0.445     0.425     0.070     0.124     5
largest step, codes 1 to 255 (ps)  1.988     2.083     3.256     3.739     1.883     1.918     1.721     1.746     5
reversals                          0         0         0         0         0         0         0         0         0
null code, 42 % clock              35.61     35.07     57.26     58.50     28.73     28.39     26.10     26.44
null code, 58 % clock              219.18    219.27    197.45    196.03    225.68    225.70    228.94    228.12
codes from null to rail, 42 %      34.6      34.1      56.3      57.5      27.7      27.4      25.1      25.4
codes from null to rail, 58 %      35.8      35.7      57.6      59.0      29.3      29.3      26.1      26.9
first stage 20-80 % (ps)           142.8     136.5     162.0     156.3     158.3     149.5     124.3     123.7
DAC LSB (uA)                       1.346     1.346     1.508     1.508     1.113     1.113     1.426     1.426
CPU (s)                            184.5     186.8     137.2     150.3     146.7     163.8     151.8     151.9     300
=================================  ========  ========  ========  ========  ========  ========  ========  ========  =====

Every locked trim row is met at both edges and every corner: trim_range_42 and trim_range_58 (least
even/odd at most 5 ps, worst 1.045 ps at slow with 100 ps edges), trim_step (at most 5 ps, worst
3.739 ps at slow with 100 ps edges) and trim_monotonic (no reversal). No row is missed. The nearest
rail is 25.1 codes from a null, at fast with 25 ps edges.

The edge barely moves the code law because the first stage's own pole sets the slope at its
crossings. A sharp edge into a CML stage moves each crossing by about x.tau for an offset of x.I.R,
with tau the stage's output time constant. Here the first stage's 20-80 % time is 124 to 162 ps,
well above either bench edge, and it changes by 9 ps at most between them, so tau and the gain near
the nulls stay put. The nulls move by 1.4 codes at most. The step grows with the slower edge at slow
(3.26 to 3.74 ps) because the largest step lies next to a rail, where the clock is about 500 ps of
even/odd from its null and the crossings sit on the slow tail of the stage's output, which a slower
input edge stretches further.

These runs were made on the schematic before clkmux was drawn, with the 25 uA DAC reference, and
have not been repeated since.

Full transient at typical
-------------------------

`make trimfull CORNER=typ` steps every code from 0 to 255 for each clock in one transient (about 10
CPU minutes each) and compares its adjacent-code steps with the DC-sweep method on the same run's
every 16th code. Schematic, before clkmux was drawn and with the 25 uA DAC reference (not repeated
since):

=========================================  ==============  ==============
Figure                                     42 % clock      58 % clock
=========================================  ==============  ==============
largest step, every code (ps)              3.02            2.67
largest step, DC sweep method (ps)         2.14            1.94
reversals beyond 0.1 ps, every code        0               0
least falling step (ps)                    -0.13           -0.14
residual (ps), at code                     0.81, 35        0.52, 222
step disagreement, largest (ps)            1.39            1.33
step disagreement over step pairs (ps)     0.81            0.75
step disagreement, rms (ps)                0.23            0.18
=========================================  ==============  ==============

The run took 1391 CPU seconds, beside other runs. The largest single-step disagreement is at the sign change from
code 128 to 129, which takes two 2 ns slots to settle in the long run. Both methods find no step of
the wrong sign. The long run's largest single step (240 to 241) is 0.9 ps above the DC method's,
where single 2 ns slots read a few tenths of a ps apart from code to code, and it is still under
the 5 ps limit. The long run's null sits one to two codes above the bench's, because its steady
climb of one code every 2 ns leaves the same small tail behind every code.

The code law is not straight at the top of the range. Over 16 codes the 42 % clock moves 24 ps
near code 128 and 30 ps from code 224 to 240, and the 58 % clock 23 ps and 27 ps: as the offset
grows, we take it that the clock buffer's crossings move onto the slower part of its first stage's
edge. A chopped search pair about 20 codes either side of the 58 % null (25 mV of comparator
offset) therefore averages about one code below the null (doc/failures.rst, Logic).

Mux data pattern
----------------

The code table reads the clock buffer with the mux inputs held still, where the lane's move every
clock. A final mux input that moves while its select pair is still handing over pulls the output's
crossing towards the next bit. Every latch therefore takes its clock through 2.2 kohm, so its output
moves 55 to 60 ps after CK's crossing, once the select pair has handed over, and the mux's data
pairs are wide enough to steer their whole tail. The lane's even/odd under PRBS then stays within 2
to 3 ps of the same lane with static data (it was 17 ps at slow), and the lane prints its measured
even/odd beside the model's prediction (doc/failures.rst, Model).
