Duty-cycle correction under mismatch
====================================

The duty loop trims CK until the averages of CK and CKB at the mux clock pins are equal, but the row
that matters is the even/odd UI difference at the main mux output. Three terms lie between the two,
and none of them is seen by the loop:

- the sensor's zero, the CK minus CKB average left when the mux output has no even/odd error. It
  comes from the unequal rise and fall edges of the trimmed clock (-1.8 mV at typical with no
  mismatch, on the committed cells) and from any mismatch of the second clkbuf stage's loads (DR7);
- the offset of each mux select pair, which moves the mux's switching instants but not the clock
  net's averages (DR5);
- the trim step, since the search ends on a whole code.

The comparator's offset is removed by the chopped search, to within a code. Each mismatch sample
therefore needs its own code from its own sensor, and the bench dccmc finds it as the logic would.

Method
------

Each sample runs these steps at typical (DR8):

1. A transient of clkmux, loaded as in the lane with the 42 % bench clock (benches/clkmux_trim.spice),
   steps the code every 2 ns from 128 down to 32 in steps of 16, then to 0. Code 128 is held from the
   operating point, so its slot gives the untrimmed even/odd. Small steps keep the DAC's settling tail
   after each step, and so the nulls guessed from this table, within a code or two.
2. A second transient steps one code at a time through the codes within two of both nulls that the
   first one suggests (the even/odd null and the null of the CK minus CKB average). Like the first,
   it takes a largest time step of 10 ps.
3. The sensor's gain and zero are fitted on the table's CK minus CKB average against its even/odd,
   near the null.
4. The comparator's offset and the filter's time constants come from dutysense alone
   (benches/sensor_offset.spice), by bisection on strobed decisions with the filter started by
   ``.ic``.
5. tx_logic runs its chopped search on the real-number model with that table, sensor and offset
   (Icarus), and returns its code.
6. The trimmed even/odd is the second transient's row at that code. Only a code outside that
   transient gets a third one, which holds it from the operating point for two slots with a largest
   time step of 5 ps.

The bench prints these figures for each sample:

.. list-table::
   :header-rows: 1
   :widths: 25 60

   * - Figure
     - Meaning
   * - evenodd_trimmed_ps
     - magnitude of the even/odd at the found code (row evenodd_trimmed, at most 16 ps, and the
       stretch row evenodd_trimmed_stretch, at most 8 ps)
   * - evenodd_untrimmed_ps
     - magnitude of the even/odd at code 128 (stretch row evenodd_untrimmed, printed only)
   * - trimmed_signed_ps, untrimmed_signed_ps
     - the same with their sign (positive when the even bit is longer)
   * - code, cycles
     - the code the search found on the model and the word clocks it took
   * - trimmed_from_fine
     - 1 when the trimmed figure is the second transient's row, 0 when a third transient ran
   * - offset_mv, zero_mv, gain_mv_per_ps
     - comparator offset, sensor zero and sensor gain of the sample
   * - predicted_ps
     - the model's even/odd at the found code, from the sample's table
   * - null_code, null_evenodd_ps
     - the fractional code where the sensor reads zero, and the table's even/odd there (the residual
       of a trim with no step)
   * - cpu_s
     - CPU seconds of the sample, ngspice included

Mismatch in the kit
-------------------

signoff runs a command bench once per sample, and a sample's header loads the kit's ``_mismatch``
sections (MOS, resistors, capacitors) with ``.option seed=N``. slotdriver.kit.header builds the same
header for a hand run given a seed. In these sections every device draws its own deviation
(threshold, mobility, width and length for MOS, sheet resistance for rppd) with ``agauss``, in the
order in which ngspice expands the instances. The same seed gives the same devices the same values
in every deck with the same instance list, which we checked on diode-connected pairs (seed 1 twice:
the same voltages to 10 digits; seed 2: others). Note that a deck with other instances, or any edit
of a cell, draws other values, so a sample's three clkmux transients share one draw because they run
the same deck, while the comparator deck draws its own (a valid sample of the comparator alone).

The kit's device subcircuits take an instance parameter ``mm_ok``. With ``mm_ok=0`` a device draws
nothing and keeps its nominal values, so mismatch can be held to chosen devices by setting it on all
the others. ``--split select`` keeps it in the mux select pairs (XSA, XSB of mux2cml) alone, ``--split
loads`` in the second clkbuf stage's loads (XR2P, XR2N) alone. Because the other devices then draw
nothing, the kept devices of a seed get other values than in a run with mismatch everywhere, so the
split compares distributions and not the same parts.

For these loads (rppd, 8 um by 7 um) the kit gives 0.29 % sigma of the resistance difference of a
pair (20 seeds), so under 0.5 ps sigma of trimmed even/odd at the 1.0 to 1.5 ps a percent found
below.

Twenty samples at typical
-------------------------

The sign-off run of bench dccmc (``signoff run signoff/tx.toml``, the locked rows' 20 seeds at
typical) calibrated every sample in four states of the tree: on the schematic before clkmux was
drawn, with clkmux extracted and the StrongARM alone, with clkmux extracted, the preamplified
comparator and the search that votes sequentially and confirms outside its bracket (the clean-clone
run of e97472b), and with the tail-like DAC reference and the comparator's threshold cells (the
clean-clone sign-off run of c7e1040). The new devices change the order in which the kit draws a
seed's values, so a seed in the last column need not be the same part as in the one before it:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Schematic
     - Extracted, StrongARM alone
     - Extracted, preamplifier
     - Tail-like DAC, threshold trim
   * - samples calibrated
     - 20 of 20
     - 20 of 20
     - 20 of 20
     - 20 of 20
   * - trimmed even/odd, mean and sigma (signed, ps)
     - 3.0 and 2.7
     - 2.3 and 3.4
     - 1.8 and 3.1
     - 2.2 and 2.4
   * - trimmed even/odd, worst magnitude (ps)
     - 10.0 (seed 18), the only sample over the 8 ps stretch row
     - 9.8 (seed 4), the only sample over 8 ps
     - 8.46 (seed 4), the only sample over 8 ps
     - 5.76 (seed 2), none over 8 ps
   * - untrimmed even/odd, mean and sigma (ps)
     - -150.0 and 10.3
     - -149.9 and 10.5
     - -149.8 and 10.5
     - -154.5 and 9.9
   * - sensor zero, mean and sigma (mV)
     - -2.1 and 1.9
     - -1.3 and 2.0
     - -1.4 and 2.0
     - -1.2 and 1.7
   * - comparator offset, mean and sigma (mV)
     - -1.9 and 6.1, from -17.6 to +12.7
     - the same
     - +0.08 and 1.12, from -2.02 to +2.49 (row comparator_offset_sigma)
     - +0.08 and 1.12, from -2.02 to +2.49
   * - spread of the two searches (codes)
     -
     -
     - 0 to 6
     - 0 to 4
   * - codes found
     - 21 to 44
     - 29 to 51
     - 29 to 51, from 1.01 codes below the sensor null to 0.42 above
     - 38 to 57, from 0.85 codes below the sensor null to 0.36 above
   * - model's even/odd at the found code against the transient
     - within 0.8 ps
     - within 1.9 ps
     - within 1.9 ps
     - the same, read from the fine run's row
   * - CPU a sample (s)
     - 65 to 136, mean 105
     - 91 to 160, mean 120
     - 164 to 236, mean 196, on a slower machine
     - 70 to 89, mean 78

The comparator's offsets in the last two columns are those of its own offset bench by hand (Duty sensor
comparator, Offset), seed for seed, since both run the same deck. Halfway means are taken down, so a
code lies on average 0.4 code below its sensor null over the 20 samples. Seed 4 ends 1.01 codes
below its null, and its -5.0 mV sensor zero is most of its 8.46 ps.

On the schematic, seed 18 has the largest sensor zero (-7.2 mV), which the loop turns into about
10 ps of even/odd, so the spread of the trimmed figure is mostly the sensor zero, as in the split
below. With the drawn block the same seeds give a mean within a picosecond of the schematic's (2.3
against 3.0 ps) and a sigma 0.7 ps larger, so the drawn stage-2 loads and select pairs kept the
trimmed even/odd where the schematic had it, and the mean sensor zero moved 0.8 mV towards zero. The
comparator's offset sigma of 6.1 mV was nearly twice the 3.3 mV that a budget of 10 mV at 3 sigma
allows. The chopped search cancelled it, and seeds 4 and 11, at +12.7 and -17.6 mV, still calibrated
with the spread limit of 32 codes then. The comparator now has a preamplifier (next section).

Largest comparator offsets at fast (DR16)
-----------------------------------------

The preamplified comparator (Duty sensor comparator) has 1.12 mV sigma of offset over seeds 1 to 20
at typical on its own offset bench, so the lane bench's model part and the logic hold the search to 10 mV a side
with a spread limit of 19 codes (23 before the tail-like DAC reference). ``make dccmc-fast`` reruns this bench at fast, where the sensor
gives the fewest millivolts a code, on the three seeds whose offset is largest at typical (5, 18 and
4), with clkmux extracted. The samples are those of the sign-off run's benches, because the kit draws
a seed's values in instance order and the decks are the same. The hand run on the committed cells,
two samples at once:

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14

   * - Figure (fast)
     - Seed 5
     - Seed 18
     - Seed 4
   * - comparator offset (mV)
     - +2.49
     - +2.20
     - -1.90
   * - codes of the two searches, spread
     - 32 and 26, 6
     - 38 and 31, 7
     - 29 and 33, 4
   * - code found, null of the sensor
     - 29, 29.60
     - 35, 35.19
     - 31, 31.50
   * - word clocks to DCC_DONE
     - 1638
     - 1638
     - 1638
   * - sensor zero (mV)
     - -2.58
     - -0.75
     - -5.53
   * - even/odd at the sensor's null (ps)
     - 3.89
     - 1.35
     - 7.82
   * - trimmed even/odd (ps)
     - 3.56
     - 0.87
     - 7.43
   * - untrimmed even/odd (ps)
     - -140.6
     - -131.1
     - -134.3
   * - CPU (s)
     - 229
     - 197
     - 217

Every sample calibrates with its spread well inside the limit, and its code lies within 0.6 code of
its sensor null. What is left of the trimmed even/odd is the sensor zero, which the loop builds in as
duty (seed 4: -5.5 mV, 7.8 ps), and not the comparator. With the StrongARM alone seed 11 (-18.3 mV at
fast) ended this bench in DCC_FAIL with its searches 37 codes apart.

Time step of the fine transient
-------------------------------

The second transient used to take 5 ps steps, and it took close to half of a sample's CPU. With 10
ps steps it lowers every code's even/odd by 0.15 to 0.3 ps, while the CK minus CKB average moves by
under 0.04 mV. The sensor zero is fitted on that same table, so it rises by the gain times the shift
(0.13 to 0.22 mV), and the null of the sensor stays within 0.1 code of where it was.

We ran the 20 seeds of the sign-off run at typical with clkmux extracted and compared them with that
run. Every seed found the same code, with the same two search codes, word clocks and comparator
offset, and its trimmed and untrimmed even/odd were the same to 0.001 ps, since the first and third
transients did not change. Only the model's figures moved:

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure (20 seeds, typical)
     - Fine transient at 5 ps
     - Fine transient at 10 ps
   * - sensor zero, mean and sigma (mV)
     - -1.44 and 1.96
     - -1.27 and 1.95
   * - code found against the sensor null (codes)
     - -1.01 to +0.42
     - -1.04 to +0.41
   * - model's even/odd at the found code against the transient (ps)
     - within 1.87
     - within 1.66
   * - CPU a sample (s), mean of 10 seeds, both runs of a seed side by side
     - 197
     - 161

Final transient and settling
----------------------------

Until the clean-clone run of 9bc9010 each sample ended with a third transient that held the found
code from the operating point for two slots at 5 ps steps, about a fifth of the sample's CPU. The
second transient already holds the found code, so we compared the two readings on the 20 samples of
that run. The fine row reads -0.27 to +1.66 ps from the third transient (mean +0.56 ps, 9 samples
more than 0.5 ps apart).

To see which of the two is nearer the truth, we held each sample's code for eight slots from the
operating point (hand runs on the run's own headers and cells, 5 ps steps). The first two slots
repeat the third transient to the last digit, and slots 7 and 8 read 1.44 to 2.50 ps more (mean 1.64
ps), still rising by 0.18 to 0.25 ps a slot. NBIAS dips 3 mV when the bench clock starts and
recovers over about 20 ns, and the CK minus CKB average moves with it (2.5 mV on seed 1). The fine row
is read later in its transient than the third one reads, and on 15 samples it lies nearer the held
value. On the other 5 it lies at most 0.27 ps from the third transient. So the trimmed figure is now
the fine row, and the third transient runs only for a code outside the fine run. Seed 4, the worst,
reads 8.36 ps there against 8.46 ps.

Neither reading is the settled value, though. A settled search would also land on other codes,
since the sensor sees the drift, so the tables and the trimmed figure need one settled start
(signoff/pending, table-settling).

.. list-table::
   :header-rows: 1
   :widths: 10 10 20 20 20

   * - Seed
     - Code
     - Third transient (ps)
     - Fine row (ps)
     - Slots 7 and 8 (ps)
   * - 1
     - 31
     - 5.33
     - 6.99
     - 6.94
   * - 2
     - 51
     - -1.60
     - -1.13
     - -0.16
   * - 3
     - 29
     - 4.53
     - 4.26
     - 6.08
   * - 4
     - 40
     - 8.46
     - 8.36
     - 9.97
   * - 5
     - 39
     - 2.90
     - 2.82
     - 4.41
   * - 6
     - 47
     - -0.95
     - -0.38
     - 0.57
   * - 7
     - 36
     - 2.60
     - 3.48
     - 5.10
   * - 8
     - 38
     - 2.19
     - 2.42
     - 3.85
   * - 9
     - 34
     - 2.78
     - 3.56
     - 4.37
   * - 10
     - 30
     - 0.03
     - 0.83
     - 1.58
   * - 11
     - 39
     - 2.85
     - 2.75
     - 4.36
   * - 12
     - 31
     - 2.49
     - 2.21
     - 4.06
   * - 13
     - 38
     - -3.38
     - -1.79
     - -1.69
   * - 14
     - 36
     - 0.46
     - 0.90
     - 2.15
   * - 15
     - 41
     - -4.14
     - -2.53
     - -2.50
   * - 16
     - 41
     - 3.07
     - 3.80
     - 4.77
   * - 17
     - 31
     - 3.64
     - 3.65
     - 5.31
   * - 18
     - 47
     - -2.06
     - -1.37
     - -0.46
   * - 19
     - 50
     - 0.74
     - 1.40
     - 2.38
   * - 20
     - 36
     - 5.17
     - 5.98
     - 6.82

Split of the mismatch (DR5)
---------------------------

``make dccmc-split SAMPLES=8`` runs eight seeds with mismatch in the select pairs only, eight in the
stage-2 loads only and eight everywhere, then the nominal circuit with and without the forced load
below, two runs at once (about 80 CPU minutes). The figures below are from that run at typical on an
earlier state of the cells (nominal code 56, sensor zero -6.7 mV), with the coarse table then
reaching down to code 48 (the study writes the cells once, so all its runs share one netlist). One
sample with mismatch everywhere (seed 7) ended in DCC_FAIL on the model, because its chopped search
with -8.6 mV of offset ran below code 48, where the model holds the table's end value. The table now
reaches code 0.

.. list-table:: Even/odd at the main mux output, ps (signed mean and sigma, worst magnitude)
   :header-rows: 1
   :widths: 22 10 12 10 10 14 12

   * - Mismatch in
     - Samples
     - Trimmed mean
     - Sigma
     - Worst
     - Untrimmed mean
     - Sigma
   * - none (nominal)
     - 1
     - 9.77
     -
     - 9.77
     - -143.55
     -
   * - select pairs only
     - 8
     - 10.50
     - 1.38
     - 13.11
     - -143.34
     - 1.51
   * - stage-2 loads only
     - 8
     - 9.34
     - 0.97
     - 10.64
     - -143.60
     - 0.47
   * - everywhere
     - 7
     - 10.07
     - 3.46
     - 14.05
     - -143.33
     - 5.01

With mismatch in the select pairs only, every sample got the same code (56), because the sensor
cannot see the pairs, and the trimmed even/odd spreads by the pairs' own 1.4 ps sigma, as budgeted
(DR5). The loads alone spread the sensor zero by 0.31 mV sigma, about 0.4 ps, and the rest of their
spread is the trim step (codes 56 and 57). The mean of every split is the nominal sensor zero, -6.7
mV on those cells, which the loop turns into +9.2 ps (gain 0.73 mV a ps). On the committed cells
the nominal zero is -1.8 mV and the nominal trimmed even/odd 2.5 ps. The zero stands open in the
design failures log (Clock path, sensor null about two codes from the true null).

Forced stage-2 load (DR7)
-------------------------

``python3 -m slotdriver.dccmc --corner typ --forced-load 1`` runs the nominal circuit with XR2P of
clkbuf 1 % higher. The bench makes that copy of clkbuf from the netlist it is given, dividing the
resistor's multiplier by 1.01 (we checked that this raises the kit's rppd by 1.0000 %), so the copy
follows any edit of clkbuf. The split study ran it beside the nominal circuit on the earlier cells,
and two hand runs (``--corner typ`` with and without ``--forced-load 1``) on the committed ones:

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13

   * - Figure
     - Earlier, nominal
     - Earlier, +1 %
     - Committed, nominal
     - Committed, +1 %
   * - sensor zero (mV)
     - -6.68
     - -7.97
     - -1.83
     - -2.72
   * - even/odd at the sensor's null, no trim step (ps)
     - 9.16
     - 10.70
     - 2.66
     - 3.67
   * - code found
     - 56
     - 55
     - 33
     - 32
   * - trimmed even/odd at that code (ps)
     - 9.77
     - 10.18
     - 2.50
     - 2.63
   * - untrimmed even/odd (ps)
     - -143.55
     - -145.52
     - -143.99
     - -146.08

A 1 % load moves the sensor zero by 0.9 to 1.3 mV and the even/odd at the sensor's null by 1.0 to
1.5 ps, half or less of the 2.75 mV and 2.7 ps estimated in DR7. The estimate took the whole change
of the low level as a difference of averages. In the circuit the lower low level of CK also moves
the crossings that the mux switches on (the untrimmed even/odd moves by 2 ps), which takes up part
of it. The trimmed even/odd at the found code moves less, since the code moves by one step. With the
kit's 0.29 % sigma for this pair of loads, the term is under 0.5 ps sigma.

Closed loop on three samples
----------------------------

The short method above never runs the sensor and the logic together, and the closed-loop bench
does. tx_logic sits in d_cosim as in the lane and drives SIGN, DCCT, DCCB, CHOP and the comparator's
threshold trim lines (TSIGN, TMAG0 to TMAG3) into the transistor clkmux and dutysense, and CMP comes
back from the transistor comparator, loaded by the logic's input inverter as on the comparator's
offset bench. WCLK also comes from the logic, which divides the CK312 that div2cml, cml2cmos and
div2cmos make of the slice's own CK. A whole calibration is 10.5 us of simulated time, about 10 CPU
hours a sample, so the loop is not run from reset. It starts in tracking three codes above the
sample's null with the threshold trim set to cancel the comparator's offset (DR25), and tracking
has to walk the code back to the null one step at a time. Three steps and a check that holds fit in
450 word clocks (2.9 us).

Deck
~~~~

benches/closedloop.spice is a plain deck. It holds the bias block, clkmux (its schematic, or the
extracted netlist with ``--extracted``), dutysense, div2cml, the five retiming latches, the predriver
as the muxes' load, cml2cmos, div2cmos and the serialiser tree that loads CK625 and CK312, with the
lane's wire loads. IREF and the dccmc bench clock (42 %, 50 ps edges) come through 50 ohm, and RST
is released at 12 ns. The driver and pads are left out because they lie past the predriver and do
not load the clock net, and they cost a quarter of the CPU. Every block sees the mismatch of the seed.

Both methods must see the same part. The kit draws a seed's values in the order of the deck's
instances, so the deck places the trim bench's instances first and in its order, and the divider
chain after the predriver, where the trim bench has its driver. We checked this after the threshold
trim's cells and the DAC reference rows went in, on seed 5 at typical with clkmux extracted, by
listing the expanded netlists of both decks in ngspice (``listing e``). ngspice cuts part of a long
listing short, and every width and length that both listings hold whole agrees: 691 values of 349
devices of bias, clkmux, dutysense, div2cml, the latches and the predriver, 73 of them in dutysense.

The comparator is the exception. Its offset bench and the threshold sweep deck place dutysense
straight after the bias block, so they draw another sample of it than the loop does. That did not
matter while the chopped search cancelled the offset, but tracking judges with CHOP low, so a
threshold code taken from the other sample leaves the difference of the two offsets in the loop.
The bench therefore measures the loop's own comparator. It runs both decks with a clkmux placed
between the bias block and dutysense, wired to NBIAS and LINEG as in the loop and held still by
sources, so that dutysense draws the loop's values (151 of 151 widths and lengths agree with the
closed-loop deck's listing for seed 5). The offsets differ by up to 3.5 mV:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Comparator offset (mV), typical, clkmux extracted
     - Seed 5
     - Seed 18
     - Seed 4
   * - offset bench, dutysense after the bias block (dccmc)
     - +2.49
     - +2.37
     - -2.02
   * - the same deck in the loop's instance order
     - +1.73
     - +0.79
     - +1.49

The threshold table is taken relative to its code 16, which holds the preamplifier's share of the
offset that the offset bench already measures, and ``calibrate.cancelling_threshold`` picks the code
whose trim comes nearest to minus the offset.

Logic
~~~~~

The wrapper benches/closedloop_cosim.sv takes the start code, the threshold code and the data word
as parameters at compile time. After reset it writes, one register a word clock:

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Register
     - Address
     - Value
   * - THRESHOLD_OVERRIDE
     - 8
     - the threshold code
   * - TRACK_INTERVAL
     - 5
     - 1 (4 word clocks), so that the filter's STEP_WAIT alone paces the steps
   * - DCC_OVERRIDE
     - 2
     - the start code
   * - CONTROL
     - 0
     - E2 hex: PRBS off, driver on, TRACK_ENABLE, THRESHOLD_OVERRIDE_ENABLE and TRACK_LOAD

The load lands on word clock 8, before the sequencer's SETTLE of 256 ends, so no search runs, and
the logic tracks from the start code at once. The word 5555 hex makes the main mux send 1010 with the
even bit high, as on the trim bench. Each step waits STEP_WAIT (64 word clocks) for the filter, then
8 word clocks with the threshold a step off and at least 5 votes, so a step takes about 90 word
clocks. The ports, in the order in which the bridges list their nodes:

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Bits
     - Lines
   * - INPUTS
     - 3
     - CK312, RST, CMP
   * - LINES
     - 22
     - SER[0] to SER[7], WCLK, SIGN, DCCT[0] to DCCT[6], DCCB[0] to DCCB[3], CHOP
   * - TRIM
     - 5
     - TSIGN, TMAG[0] to TMAG[3]
   * - RESULT
     - 10
     - DONE, FAIL, CODE[7] to CODE[0]

The wrapper writes a line to closedloop_trace.txt in the run folder at every change of the DAC code
or the step count and at every 16th word clock, with the time, code, threshold code, CMP and
TRACK_STEPS, and flushes it at once. A run of hours can be followed while ngspice holds its own
output, and a stopped run still leaves its trajectory.

Running it
~~~~~~~~~~

By hand, at a corner and seed, with the start and threshold codes given:

.. code-block:: sh

   python3 -m slotdriver.run benches/closedloop.spice --corner typ --seed 5 --code 47 --threshold 15 \
       --extracted build/extracted/clkmux_folded.spice --out build/run/closedloop-hand

The run folder then holds the trace and closedloop.raw. ``python3 -m slotdriver.closedloop --seed N
--extracted build/extracted/clkmux_folded.spice`` does the whole check for a sample. It takes
dccmc's code from a dccmc run of the seed at typical (FOLDER/short/figures.txt is reused when
present), measures the loop's own comparator as above, starts at dccmc's code plus 3 with the
cancelling threshold code and runs 450 word clocks (``--cycles``). The sample passes when the code
at the end lies within one code of dccmc's, the step counter agrees with the moves in the trace,
tracking never gave up (DCC_FAIL) and the trace reached the last word clock. It prints the CPU, the
simulated time reached and the trajectory (code and word clock of each step), and ``--progress``
prints the same from the trace of a run still going. ``make closedloop`` runs the seeds 5, 18 and 4
at typical with clkmux extracted, three at once, each in build/run/closedloop-typ-SEED. A 140 ns
run of the deck at typical without mismatch took 485 CPU seconds, so a seed takes about 3 CPU hours.
It is not part of CI.

Results
~~~~~~~

The three runs were started with ``make closedloop``'s command lines at typical with clkmux
extracted. dccmc's codes come from fresh dccmc runs of each seed with the threshold trim and the
new DAC reference in the cells.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (typical, clkmux extracted)
     - Seed 5
     - Seed 18
     - Seed 4
   * - dccmc: code, and the codes of its two searches
     - 44 (45 and 42)
     - 48 (50 and 46)
     - 45 (43 and 47)
   * - dccmc: null of the sensor
     - 44.60
     - 48.11
     - 45.50
   * - closed loop: start code
     - 47
     - 51
     - 48
   * - closed loop: threshold code
     - 15
     - 15
     - 15
   * - closed loop: final code, steps
     - 47, none
     - 50, one (51 to 50 at word clock 99)
     - 48, none
   * - closed loop: simulated time, CPU
     - 2.89 us (448 word clocks), 146 CPU min
     - 2.89 us (448 word clocks), 153 CPU min
     - 2.89 us (448 word clocks), 149 CPU min
   * - final code less dccmc's code
     - +3, missed
     - +2, missed
     - +3, missed

The figures are each run's figures.txt. The runs used the closed-loop branch's tree with the
tracking RTL before the reset split, which they do not exercise (the tracking load lands long after
the release), and a reach of 33 codes, which they never approach. Every sample misses the check
within one code, so DR8 stays open (signoff/pending, sweep-closedloop).

From word clock 8 to the end, seeds 5 and 4 held their start codes, 47 and 48: at every judgement the
comparator read "lower" with the threshold a step down and "raise" with it a step up, so tracking
finds the null within a code of the start code. Seed 18 stepped once and then read "raise" at its
base threshold. The loop's null lies about 2.5 codes (roughly 3 mV at the comparator,
4 ps of even/odd at typical) above the short method's. The threshold code cancels the comparator's
offset as measured with the filter inputs held at DC, and what the sensor does with the clock
running and WCLK strobing is not in that figure, so the difference points there first. The short
method then misses a term of about 4 ps in bench dccmc's trimmed even/odd, which stays under the
row's 16 ps but is not in its figure. The comparator's offset with the clock running has not been
measured yet.
