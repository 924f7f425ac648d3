Duty trim code law
==================

The first clkbuf stage has a pole of about 100 ps, and dccdac steers an offset current into one of its
two loads, which moves the stage's crossings and so the duty of CK. The code is 8-bit offset binary.
Code 128 adds nothing, codes above it steer into DACP and codes below it into DACN, and code 0
decodes as code 1. Even/odd at the main mux output falls as the code rises, so a 42 % clock, which
reads about -155 ps at code 128, is nulled near code 37 at typical and a 58 % clock near code 218.

The DAC has 7 thermometer cells of 16 LSB and 4 binary cells. Each cell is cascoded and steered
between MAG and VDD, so a code change moves neither the cell drains nor the LSB gate line, and the
code law can be stepped every 2 ns in a transient. One LSB is about 1.24 uA at typical.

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

Bench trim in the clean-clone sign-off run of e97472b (`signoff run signoff/tx.toml`, the same bench
as `signoff sim signoff/tx.toml trim --corner typ,slow,cold,fast`), clkmux extracted (the folded
netlist, doc/layout.rst), 50 ps bench clock edges, fine runs at 10 ps:

=========================================  =======  =======  =======  =======  =======
Figure                                     Typical  Slow     Cold     Fast     Limit
=========================================  =======  =======  =======  =======  =======
residual, 42 % clock (ps)                  0.05     0.67     0.95     0.05     5
residual, 58 % clock (ps)                  0.42     0.28     0.55     0.50     5
largest step, codes 1 to 255 (ps)          2.23     4.47     2.23     1.85     5
reversals                                  0        0        0        0        0
null code, 42 % clock                      36.97    62.29    32.63    27.95
null code, 58 % clock                      217.8    192.8    221.7    227.4
codes from null to rail, 42 % clock        36.0     61.3     31.6     27.0
codes from null to rail, 58 % clock        37.3     62.2     33.3     27.6
first stage 20-80 % (ps)                   151      172      167      135
DAC LSB (uA)                               1.24     1.42     1.04     1.32
CPU (s), eight runs at once on 8 cores     249      229      261      260
=========================================  =======  =======  =======  =======  =======

With 5 ps fine runs, in the clean-clone run of b4dde8e, the residuals were 0.19, 1.13, 0.68 and
0.30 ps with the 42 % clock and 0.53, 0.45, 0.92 and 0.14 ps with the 58 % clock, the nulls within
0.25 code of these, and the step, reversals and first-stage edge the same. The run of c573683, before
the driver's segments, read 1.02 ps at slow with the 42 % clock and a 4.50 ps step there. The
segments do not move the tables (the coarse deck with both drivers side by side gives the same
table), but the new netlist's operating point resolves the retiming latches the other way at slow,
and their kick on NBIAS moves the first codes (signoff/pending, table-settling).

The drawn block's own configuration runs the 42 % half of this bench with clkmux alone from
sign-off and its loads from circuits/ (`python3 -m slotdriver.trim --drawn`, bench trim of
signoff/clkmux.toml, row trim_range_42_drawn). Its one row is the residual, so it runs the coarse
transient only to code 96, which places the fine run on the same codes, and no DAC sweep; the step
and reversals on the same netlist are the slice's rows. In the clean-clone run of e97472b it gave least
even/odd of 0.05, 0.67, 0.95 and 0.05 ps at typical, slow, cold and fast, the same as the slice's
bench. An earlier run on Magic's own netlist gave 0.11, 0.09, 0.31 and 0.73 ps.

Against the schematic's run before the drawing (0.74, 0.69, 0.24 and 0.51 ps of 42 % residual, steps
of 2.01, 3.29, 1.85 and 1.72 ps, 42 % nulls 24.4 to 56.3 codes from the rail, first stage 122 to 157
ps), the drawn block's wiring makes the law about a quarter steeper and the first stage 13 to 15 ps
slower. With the 25 uA reference of that run the slow step read 5.13 ps, so the reference is 23 uA
now (doc/failures.rst, Drawn clkmux).

The slow corner has about twice the fast corner's gain, so it sets the step and the fast corner sets
the range. The largest steps lie next to the rails, where the clock is far from either null.

The rail distance is counted from the null to code 1 or code 255, whichever is nearer (DR2). The
first stage's 20-80 % time is taken on DACP minus DACN at the best code (DR3); `--edge 25` and
`--edge 100` rerun the bench with the sharpest and slowest bench clock edges (next section).

Gain against temperature
------------------------

The step is 2.23 ps at cold and 4.50 ps at slow in the run of 569e52b, the same process and supply
145 C apart, so the range at fast and the step at slow pull against each other (DR20). We traced the factor of two with
hand runs on the extracted clkmux (``python3 -m slotdriver.trim --corner C --extracted ...`` at cold,
typical and slow, and operating points and 4 ns-slot transients of the same deck, schematic DC),
outside CI:

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 14

   * - Term
     - Cold
     - Typical
     - Slow
   * - DAC LSB, differential (uA)
     - 1.042
     - 1.247
     - 1.429
   * - first-stage tail (uA)
     - 474
     - 497
     - 481
   * - LSB over tail (1e-3)
     - 2.20
     - 2.51
     - 2.97
   * - first-stage load (ohm)
     - 769
     - 707
     - 782
   * - even/odd a code at the first stage, codes 240 to 255 (ps)
     - 1.22
     - 1.21
     - 1.94
   * - the same at the main mux output (ps)
     - 2.19
     - 2.21
     - 4.64
   * - CK's weak phase at the mux pins, code 255 (mV)
     - 375
     - 367
     - 191

The first stage is linear and its 20-80 % time, load and tail move by 3 % or less, so its gain
follows the DAC current as a share of its tail. That share rises by 1.35 from cold to slow. Every
tail copies NBIAS at the bias line's own low Vds (about 0.23 V at ss), where a 4u/1u unit at 105 C is
deep in triode and its current follows Vds. The DAC's reference, a 0.92 um device on NBIAS, has its
drain a PMOS diode drop below VDD (0.34 to 0.40 V) instead, so it draws 25 % more than a tail-like
copy when hot and 7 % more when cold. Its narrow-width threshold (about 19 mV above the 4 um unit) and
its PMOS mirror, which runs out of Vds at -40 C and passes 89 % of the reference, add to the spread.

The rest comes after the first stage. Near the rails the slow corner's larger offset leaves CK's weak
phase at 0.19 V at the mux pins, the limiter and output stage limit less at 105 C (the chain needs 235
mV at the first stage to swing CK to 90 % against 165 mV at cold), and the mux select pair passes the
runt on as a crossing shift. The chain's gain from the first stage to the mux output at the rail is
2.39 at slow and 1.80 at cold. With the DAC current scaled to cold's share, slow's rail gain fell
from 4.64 to 2.67 ps a code.

The fix is in the DAC's reference: build it of whole bias units cascoded from the bias block's LINEG
at the line's Vds, as the bias block does for its own copies, and give the PMOS mirror headroom at
cold. This has not been made or run, and the step and range rows hold as they are.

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
