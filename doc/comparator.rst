Duty sensor comparator
======================

The duty sensor's comparator decides once every WCLK whether INP or INN is higher. INP and INN are
the two filtered clock averages after the chop switches, about 0.87 V at typical and 0.81 V at slow
and cold. A resistively loaded preamplifier sits between them and a StrongARM latch, and an SR latch
holds the decision on CMP through the StrongARM's reset. The logic runs one search with CHOP low
and one with CHOP high and takes the mean code, which cancels the comparator's offset. The offset
still widens the spread between the two searches' codes, so it has a budget of 3.3 mV sigma (10 mV
at 3 sigma), and the StrongARM alone missed it at 6.1 mV.

=======  =========  ===========================================================================
Port     Direction  Function
=======  =========  ===========================================================================
CKMP     in         mux clock pin CK, averaged by the filter
CKMN     in         mux clock pin CKB, averaged by the filter
CHOP     in         swaps the two averages ahead of the preamplifier, static during a search
WCLK     in         strobe, the StrongARM evaluates while it is high
TSIGN    in         threshold trim sign, high moves the threshold as a positive input would
TMAG0-3  in         threshold trim magnitude, binary (1, 2, 4 and 8 cells), static between decisions
CMP      out        high when CKMP averages higher, with CHOP low
NBIAS    in         the bias block's gate line, for the preamplifier's tail
VDD      supply     the sensor's own supply (VDDSNS in the lane)
VSS      supply
=======  =========  ===========================================================================

Preamplifier
------------

The preamplifier is an NMOS pair with rppd loads. Its tail is four 4u/1u line units in series on
NBIAS, which carry a quarter of a unit's 100 uA. We chose this so the tail uses the same device as
every other tail in the slice and needs no bias line of its own. Each input device is 48 um2 (four
fingers of 10u/1.2u), which gives 0.8 mV sigma of threshold mismatch between the two. The loads are
22 kohm (85 squares of rppd, 1 um wide). The chop switches sit ahead of the preamplifier, so its own
offset is chopped out along with the StrongARM's.

The load resistance is set by the slow corner. There, NBIAS is high and the tail carries 35 uA
instead of 26, and the rppd sheet is 10 % high. With 25 kohm the gain was 6.0 at typical but fell to
2.6 at slow, where the outputs sat at 0.64 V and the pair had only 0.09 V of Vds. With 22 kohm the
gain is 5.1 at slow and 5.3 at typical:

==========================  =======  =======  =======  =======
Preamplifier, no mismatch   Typical  Slow     Cold     Fast
==========================  =======  =======  =======  =======
tail current (uA)           26.4     34.6     26.9     26.7
gain, INP-INN to PREP-PREN  5.26     5.13     7.05     6.08
output common mode (V)      0.91     0.72     0.82     1.00
input pair Vds (V)          0.33     0.20     0.37     0.36
tail stack voltage (V)      0.58     0.52     0.45     0.64
==========================  =======  =======  =======  =======

The preamplifier's input gates form the filter's second pole, so the 150 fF cmim capacitors that
used to sit at INP and INN were removed. Without help, the pair's Miller capacitance would double
its input load, to 333 fF a side at typical, and would stretch the slow pole to 36 ns. To avoid
this, a 28 fF cmim runs from each input to the output of the same sign and cancels most of the
Miller current, which leaves 213 fF. The neutralizing capacitors must stay below the pair's Cgd.
With 45 fF (5.5 um square) the input no longer looked like a capacitor, and the fitted filter poles
came out complex.

Each output has 150 fF of cmim to ground, and together with the 22 kohm load this gives a time
constant of about 4 ns. These capacitors absorb the StrongARM's kickback. With the StrongARM's
8u/1u pair connected directly to the preamplifier, the strobe pulled both outputs down by 0.4 V. The
preamplifier's pair then dropped into triode, and for a 1 mV input only 0.9 mV of the 5.2 mV
difference was left at the instant of decision. With the capacitors the outputs dip by about
120 mV, and the difference stays between 4.5 and 6.8 mV through the decision. The preamplifier also
keeps the kickback off the filter. With the StrongARM connected straight to INP and INN, a
decision moved INP minus INN by up to 9 mV, and a 1 mV input read 0.4 to 0.7 mV at the next strobe.
Now a decision moves it by under 0.03 mV.

StrongARM
---------

The StrongARM keeps its topology (input pair, cross-coupled latch, four PMOS reset switches, output
inverters that switch near 0.3 V, and a NOR SR latch). Two sizes changed, and the latch kept its own:

- The tail switch is 1u/0.13u instead of 4u/0.13u. The latch NMOS's 5.5 mV sigma of mismatch
  reached the StrongARM's input almost undivided, because the strong switch ran the input pair at a
  high current density and so at a low gm for its current. With a 4u/0.5u input pair, the latch's
  share at INP fell from 1.52 mV with the old switch to 1.18 mV with this one.
- The input pair is 8u/0.5u (4 um2), half the gate of the former 8u/1u. It takes less kickback
  charge from the preamplifier's outputs, and it decides sooner at slow, where its gates sit at
  0.72 V.
- The latch stays at 2u/0.5u. A 4u/1u latch with a 1u/0.5u tail cut the latch's share of the offset
  by a third, but it did not resolve 0.2 mV within the strobe at slow.

Offset
------

The offset is measured by benches/sensor_offset.spice. The bench bisects the input difference on
strobed decisions, with the filter started at its input levels, and prints the difference at which
CMP flips, with CHOP low (CMP = vdiff + offset > 0). Its resolution is 0.06 mV. The bias block feeds
NBIAS from 100 uA of IREF through 50 ohm. For each sample we ran the bench with the kit's mismatch
header for that seed, as the sign-off run builds it::

    python3 -c "from slotdriver import kit, sensor; print(sensor.measure(kit.header('typ', 4),
        kit.circuits(extracted='build/extracted/clkmux_folded.spice'), 'build/run/sensor-x/s4'))"

This was repeated for seeds 1 to 20 at typical and at fast. The netlist holds clkmux extracted, but
the deck instantiates only dutysense and the bias block, so every figure here comes from the
schematic of dutysense.

=====  ============  =========
Seed   Typical (mV)  Fast (mV)
=====  ============  =========
1      +0.50         +0.67
2      +0.26         +0.44
3      -0.21         -0.26
4      -2.02         -1.90
5      +2.55         +2.49
6      +0.79         +0.91
7      +0.26         +0.21
8      +0.62         +0.79
9      -0.50         -0.62
10     -0.38         -0.32
11     +0.44         +0.56
12     +0.62         +0.67
13     -0.44         -0.44
14     +0.26         +0.32
15     -1.79         -1.73
16     -0.09         +0.03
17     -1.32         -1.08
18     +2.37         +2.20
19     -0.50         -0.50
20     -0.15         -0.09
mean   +0.06         +0.12
sigma  1.12          1.09
=====  ============  =========

The sigma is taken over the 20 samples (n - 1). Without mismatch the offset is within the bench's
resolution at all four corners (+-0.03 mV). To see which devices matter, we ran the same 20 seeds
by hand with ``mm_ok=0`` on every device except the ones under study (the mechanism of dccmc's
``--split``, in Duty-cycle correction under mismatch, section Mismatch in the kit). At typical the
preamplifier's pair alone gives 0.86 mV sigma, all of the StrongARM's devices 1.10 mV, its latch
NMOS alone 1.05 mV and its input pair alone 0.60 mV. These runs draw other values than a run with
mismatch everywhere, so they compare as distributions and not sample by sample.

Filter poles and settling
-------------------------

Both benches fit the two poles to the differential response, CKMP minus CKMN to INP minus INN. A
drive on CKMP alone now gives wrong poles, because the preamplifier's pair couples INP to INN
through its tail (the StrongARM in reset, which sat there before, did not). In dutysense_tb the dc
values of the clock sources place the ac operating point at the clock's average, so the
preamplifier is biased as it is in use.

=============================  =======  =======  =======  =======
Poles, no mismatch (ns)        Typical  Slow     Cold     Fast
=============================  =======  =======  =======  =======
sensor_offset, slow pole       22.78    25.02    30.18    21.50
sensor_offset, fast pole       7.77     9.27     12.84    5.91
dutysense_tb, slow pole        22.75    24.92    30.12    21.48
dutysense_tb, fast pole        7.78     9.30     12.87    5.91
=============================  =======  =======  =======  =======

Before the preamplifier, the poles were 20.1 and 6.5 ns at typical and 31.6 and 10.2 ns at cold.
The slow pole at cold is now shorter and the fast pole longer. Computed from the two poles, a step
has settled to 2e-6 at cold after the logic's wait of 64 WCLK (409.6 ns), where it had settled to
4e-6 before. The crossed
corner with the slowest pole is ff-wcs-high, at 32.3 ns (the Crossed corners document).

Decisions, delay and current
----------------------------

benches/dutysense_tb.spice holds two sensors: one sees CKMP 1.4 mV above CKMN on average, and the
other sees it 1.4 mV below. Each chop state runs for 100 ns. The figures below were made with
``python3 -m slotdriver.run benches/dutysense_tb.spice --corner C``, using the schematic of every
block:

=========================================  =======  =======  =======  =======
Figure                                     Typical  Slow     Cold     Fast
=========================================  =======  =======  =======  =======
decision +1.4 mV, CHOP low / high          1 / 0    1 / 0    1 / 0    1 / 0
decision -1.4 mV, CHOP low / high          0 / 1    0 / 1    0 / 1    0 / 1
strobe to CMP at the flip, fall (ps)       1240     1558     1364     841
strobe to CMP at the flip, rise (ps)       1174     1447     1245     801
CHOP to the flip of CMP (ns)               18.9     25.6     25.4     18.5
common mode at INP (V)                     0.867    0.806    0.806    0.927
INP minus INN (mV)                         1.403    1.403    1.405    1.403
supply current (uA)                        46.6     51.3     42.3     49.6
ripple at INP before the strobe, pp (uV)   76       58       36       108
1.25 GHz ripple from the ac run (uV)       36       27       15       53
=========================================  =======  =======  =======  =======

The delay is measured at the flip that follows CHOP, where the input is crossing zero, so it is the
worst case and not a typical value. For 0.2 mV at INP the outputs split by 0.6 V about 1.0 ns after
the strobe at typical and cold and 1.4 ns at slow, well inside the 3.1 ns high phase. The supply
current is the preamplifier's 26 to 35 uA plus the StrongARM's switching current, under the 0.1 mA
budget at every corner. Before the preamplifier the block drew 28.9 uA at typical and 22.1 uA at
cold.
These figures were made before the threshold trim went in. With it, dutysense_tb at typical gives
the same decisions and draws 59.8 uA (Threshold trim, below).

Noise
-----

benches/comparator_noise.spice estimates the noise at INP minus INN that each strobe draws afresh.
It is run with ``python3 -m slotdriver.run benches/comparator_noise.spice --corner C``. It has two
parts:

1. A noise run of the whole block, with the StrongARM in reset, gives the noise at PREP minus PREN
   from 100 kHz to 10 GHz. In reset, the StrongARM's input pair loads the preamplifier as it does
   between strobes. The filter's share is subtracted (see below), and the rest is divided by the
   preamplifier's gain. The StrongARM integrates for about 0.3 ns, much less than the 4 ns output
   time constant, so a strobe sees the whole variance at the output. That variance is mostly the
   preamplifier's own noise, which is white up to the output pole (about 40 MHz), so about a fifth
   of it is still correlated at the next strobe. Flicker noise slower than 100 kHz changes more
   slowly than a calibration and is left with the offset, which the chop removes.
2. The StrongARM's own noise is estimated from its integrating nodes. From the strobe until the
   outputs have fallen to half the supply, each input device integrates its drain noise current
   and the signal onto the same nodes. The input-referred variance is then 4kT.gamma / G, where G
   is the integral of the input device's gm over that window, taken from a transient. G equals the
   integration gain times the node capacitance, so the estimate is kT/C with C = G / (4 gamma). At
   typical, G is 144 fF. With gamma = 1 (conservative for 0.5 um devices) that is kT over 36 fF,
   or 0.34 mV at the StrongARM's input and 64 uV at INP. Noise after the latch takes over is
   divided by the regeneration gain and is neglected. The reset noise on the precharged nodes is
   common to both sides to first order.

===================================================  =======  =======  =======  =======
Noise at INP minus INN, rms                          Typical  Slow     Cold     Fast
===================================================  =======  =======  =======  =======
preamplifier, 100 kHz to 10 GHz (uV)                 73       81       55       59
StrongARM, kT/C estimate (uV)                        64       74       37       48
integral of gm over the window (fF)                  144      147      188      152
drawn afresh at each strobe (mV)                     0.10     0.11     0.07     0.08
filter resistors, chop switches and 50 ohm (uV)      175      193      164      148
one decision, filter included (mV)                   0.20     0.22     0.18     0.17
===================================================  =======  =======  =======  =======

The filter resistors, the chop switches and the clock source's 50 ohm put their own thermal noise
on INP and INN. Its variance on each side is kT/C of the second pole's capacitance (about 270 fF).
Across both sides, sqrt(2kT/C) is 0.18 mV, which the noise run confirms. This noise moves at the
pace of the filter's poles (8 to 30 ns), so it stays nearly the same for three to five strobes.
Each search step, after its 64-WCLK wait, sees a new value. The votes within one step see nearly the
same value, so they do not average it away. For a single decision it adds in rms to the per-strobe
figure, which gives the last row.

Every figure is from the schematic with no mismatch. The per-strobe estimate is 0.10 mV at typical
and 0.11 mV at slow, far below the 1 mV floor that the logic bench's noisy runs use.

Threshold trim
--------------

The chopped search leaves the comparator's offset in the spread between its two codes, and tracking
needs a comparator that can ask whether the null lies a code above or below the applied DAC code
without moving the DAC (Transmitter slice architecture, Duty tracking over temperature). For both we
added a threshold trim: a small sign-magnitude current DAC that feeds the preamplifier's loads. After
DCC_DONE the logic runs a chopped search on the trim, whose mean cancels the offset, and tracking
then moves the threshold one step either side of that code.

The trim sources current into PREP when TSIGN is high and into PREN when it is low. A current I into
PREP raises PREP by I times the load, as an input difference of I/gm would, so one cell moves the
threshold by its current over the pair's gm. The cells sit after the chop switches, so the trim's
sign does not follow CHOP, like the offset's. With CHOP low, TSIGN high acts as a positive input and
pushes CMP high.

The cells copy the preamplifier's own tail. The reference is eight line units in series on NBIAS,
which carry about half the current of the tail's four, into a PMOS diode of 32 cells, and the binary
cells are 1, 2, 4 and 8 copies of one of those. A cell carries about 1/64 of the tail current at every corner, so the step follows the
tail's I/gm. That ratio grows with temperature, which makes the step smallest at fast and cold and
largest at slow. The diode's 32 cells put the fast step at 1.04 mV, so 15 codes reach 15.6 mV.

=====================  ===================  =========================================================
Devices                Size                 Purpose
=====================  ===================  =========================================================
XMtrimref1-8           NMOS 4u/1u, series   reference from NBIAS, 13.4 uA at fast and 17.6 uA at slow
XMtrimdiode            PMOS 4u/1u, m=32     diode for the cells
XMtrimcell0-3          PMOS 4u/1u, m=1-8    binary cells, 0.41 uA a cell at fast
XMtrimon0-3            PMOS 0.5u-2u/0.5u    magnitude switches, 0.5u wide for 1 and 2 cells, 1u for 4, 2u for 8
XMtrimp, XMtrimn       PMOS 2u/0.13u        sign switches, 6 mV across with the whole trim current
XMtsign*, XMtmag*      0.6u and 0.3u/0.13u  inverters for the PMOS switches' gates
=====================  ===================  =========================================================

The cells run in weak inversion, so the largest keeps 94 mV above its Vdsat at fast, where the
outputs sit highest. The magnitude switches are half a micron long. Minimum-length ones leaked
enough at ff and 105 C (ff-hot-low in Crossed corners) that TSIGN moved code 16 by 0.12 mV, and the
long ones bring that to 0.02 mV. Their widths follow their cells' currents, so the largest cell sees
the same drop as the smallest. Sourcing was chosen over sinking for the preamplifier's headroom. A
sink from the other load gives the same difference, but at the decision it lowers both outputs by
half the trim current. In a hand run at slow with the full code's 8.3 uA drawn from PREN by an ideal
current source in place of cells, the pair went 47 to 55 mV into triode (Vds less the model's Vdsat)
and the input needed for balance grew from 27.6 to 29.2 mV. A source raises both outputs instead,
and the pair keeps 138 mV of margin at slow with the full code.

The logic's code runs from 0 to 31. Code 16 is zero. Above 16 TSIGN is high and the magnitude is
the code less 16, below 16 TSIGN is low and the magnitude is 16 less the code. Code 0 reads as
code 1, so the range is 15 steps each side. For example, code 21 sets TSIGN, TMAG0 and TMAG2.

DC sweep
~~~~~~~~

benches/threshold_sweep.spice biases dutysense from the bias block, holds CKMP and CKMN 50 ohm from
the clock pins' common mode (VDD less 0.33 V) with a floating source between them, and sets CHOP low
and every line through 50 ohm. For each code a dc sweep of the difference from -40 to +40 mV in
0.5 mV steps finds the input difference INP minus INN at which PREP equals PREN. The threshold is
minus that difference, so a positive threshold acts as a positive input. The deck then checks that
zero magnitude with TSIGN high reads as code 16, takes the headroom of the pair and of the largest
cell at the balance of codes 1 and 31, and runs four strobes at zero input at codes 1 and 31 for
CMP and the supply current. It runs by hand with ``python3 -m slotdriver.run
benches/threshold_sweep.spice --corner typ``.

``python3 -m slotdriver.threshold`` runs the deck under sign-off or with ``--corner``, prints the
figures and writes the table (code, mV) as threshold.txt in its run folder. Its functions
``table``, ``write_table`` and ``load_table`` serve the lane bench's model part. The mean step is
taken from code 1 to code 31, and the DNL is the largest difference of a step from it, in mean
steps. The figures below come from the schematic, each made by ``signoff sim signoff/tx.toml
threshold --corner C``:

===========================================  =======  =======  =======  =======
Threshold trim, no mismatch                  Typical  Slow     Cold     Fast
===========================================  =======  =======  =======  =======
mean step (mV)                               1.321    1.835    1.061    1.038
smallest step (mV)                           1.314    1.820    1.055    1.032
largest step (mV)                            1.335    1.864    1.070    1.044
DNL (LSB)                                    0.011    0.016    0.008    0.006
code 1 (mV)                                  -19.81   -27.53   -15.92   -15.57
code 31 (mV)                                 +19.81   +27.53   +15.92   +15.57
reversals                                    0        0        0        0
TSIGN high at zero magnitude (uV)            0.01     1.83     -0.01    -0.18
pair's margin, full code (mV)                273      138      343      322
largest cell's margin, full code (mV)        85       123      127      94
CMP at zero input, code 1 and code 31        0 / 1    0 / 1    0 / 1    0 / 1
supply current, full code, strobed (uA)      59.1     68.6     56.4     61.9
CPU (s)                                      21.1     16.3     17.4     23.1
===========================================  =======  =======  =======  =======

The rows threshold_range_low, threshold_range_high, threshold_dnl, threshold_monotonic and
dutysense_current hold these in signoff/tx.toml. CMP is low at code 1 and high at code 31 with no
input at every corner, as a positive input with CHOP low makes it high (dutysense_tb), so the sign
is the one tracking expects. The current includes the reference's 13 to 18 uA and the full trim
current, and stays under 0.1 mA.

The fast step sits near 1 mV, because tracking judges with one step as a code's worth and the
sensor gives about 1.0 to 1.1 mV a DAC code there. The slow step of 1.84 mV is above the 1.7 mV
that the architecture gives as the sensor's largest step a DAC code. It follows from tying the step
to the tail. The tail current over the pair's gm grows 1.77 times from fast to slow, and a smaller
share of the tail would cut the fast range under 15 mV. The rows judge the block without mismatch. For a first look at mismatch we ran seeds 1 to 5 at
typical by hand, each as::

    python3 -c "from slotdriver import kit, threshold; print(threshold.figures(threshold.table(
        kit.header('typ', 1), kit.circuits(), 'build/run/threshold-s1')))"

The DNL came to 0.05 to 0.15 LSB with no reversal, and the mean step to 1.31 to 1.34 mV. Code 16
then sits at the preamplifier pair's own dc offset (-0.73 to +1.98 mV over these seeds), which the
chopped search on the trim removes with the rest of the offset. Twenty samples and the other
corners were not run.

Effect on the comparator
~~~~~~~~~~~~~~~~~~~~~~~~

At code 16 no cell carries current. The sign switch that is on hangs the magnitude switches' few fF
of junction on one output. The comparator benches ran at typical before and after the trim went in,
each with ``python3 -m slotdriver.run DECK --corner typ`` on the schematic, the offset deck also with
``--seed 5``:

===================================================  ========  ========
Typical, code 16                                     Before    After
===================================================  ========  ========
offset, no mismatch (mV)                             -0.03     -0.03
offset, seed 5 (mV)                                  +2.49     +2.49
sensor_offset poles (ns)                             22.78     22.77
                                                     7.77      7.78
preamplifier gain                                    5.259     5.259
preamplifier noise (uV)                              72.7      72.0
StrongARM noise, kT/C estimate (uV)                  64.2      64.2
drawn afresh at each strobe (mV)                     0.097     0.096
one decision, filter included (mV)                   0.200     0.199
dutysense_tb decisions, +1.4 mV and -1.4 mV          1/0, 0/1  1/0, 0/1
dutysense_tb strobe to CMP, fall and rise (ps)       1237      1239
                                                     1172      1192
dutysense_tb poles (ns)                              22.75     22.74
                                                     7.78      7.79
dutysense_tb supply current (uA)                     46.5      59.8
dutysense_tb CPU (s)                                 160       218
===================================================  ========  ========

Nothing that the comparator benches measure moved by more than their resolution, except the supply
current, which gains the reference's 13 uA, and the delay, which grew by 2 to 20 ps. The offset
without mismatch stays within the bench's 0.06 mV and the noise within 1 %. Each sensor instance has
29 more devices, so dutysense_tb, which holds two, took about a third more CPU. The new devices
come last in the block, so the sensor's own devices keep their mismatch draws. The kit draws
mismatch in instance order, though, so in dccmc's deck the divider, latches, predriver and driver,
which follow the sensor, now draw other values for the same seed.
