How the slice works
===================

The slice turns a 16-bit word on a 156.25 MHz word clock into 2.5 Gb/s NRZ at a pad pair, and no
clock in it runs faster than the 1.25 GHz half-rate clock. Pins, registers and the specification's
figures are in the datasheet (doc/datasheet.rst), and block ports in doc/blocks.rst.

Every block is one hand-written subcircuit in circuits/, each device with the reason for its size
beside it, and circuits/lane.spice joins them with estimated wire loads. clkmux (the clock buffer,
its DAC and both final muxes) is drawn, and its extraction replaces it in the sign-off benches
(doc/layout.rst).

Data path
---------

The RTL makes a PRBS7 word of 16 bits every word clock (WCLK, 156.25 MHz) and splits it into 8 bits
at 312.5 MHz (SER[7:0]). Four static CMOS 2:1 cells on CK312 and two on CK625 turn those into two
1.25 Gb/s streams, E and O. Five CML latches retime them on the 1.25 GHz clock CK, and the main mux
sends E while CK is high and O while it is low. The post mux sends the same stream one bit later,
so the driver can subtract a post-cursor.

Every clock is made by dividing CK, so the bit order is fixed by construction and only the latency
depends on start-up. The fastest clock in the slice is CK at 1.25 GHz, and the lane bench measures
the frequency of every clock net to show it.

.. list-table::
   :header-rows: 1

   * - Latch
     - Transparent while CK is
     - Input
     - Output
   * - 1
     - low
     - E (CMOS level)
     - main A
   * - 2
     - low
     - O (CMOS level)
     - latch 3
   * - 3
     - high
     - latch 2
     - main B
   * - 4
     - low
     - main B
     - post A
   * - 5
     - high
     - main A
     - post B

Both CMOS-input latches close on the same rising edge of CK, so the handoff from the CMOS tree keeps
a whole clock period. The 8:4 cells are wired so that SER0 to SER7 leave the pad in that order
(circuits/lane.spice).

Every latch takes its clock through 2.2 kohm, so its output moves 55 to 60 ps after CK crosses, once
the final mux's select pair has handed over. This delay is deliberate. A mux input that moves during
the select edge pulls the output's next crossing, which put 17 ps of data-dependent even/odd on the
lane at slow before the delay went in (doc/trim.rst, Mux data pattern).

Latches 3, 4 and 5 each close on the CK edge on which the latch before them opens, so a new bit
reaches them while their own delayed clock is still crossing. With fast devices and best-case
passives at 105 C latch 2's new bit arrives about 100 ps after CK crosses, and the 10 um
regenerative pair pulls the held output back within the hold phase. The retime bench runs the whole
slice with E and O toggling every period, so that every closing edge of these latches meets a new
bit, and counts the bits held wrong at the locked corners and with fast devices hot at both supplies
(rows retime_wrong_holds and retime_wrong_holds_hot).

Duty-cycle correction
---------------------

The final muxes select on the two phases of CK, so a duty error of CK becomes a difference between
even and odd UIs at the pad. The clock buffer's first stage has a deliberate pole of about 100 ps,
and a sign-magnitude DAC (an 8-bit offset-binary code, 127 steps a side) steers an offset current
into its loads, which moves its crossings. The DAC's cells are cascoded and steered to VDD when idle,
so a code change leaves no tail on its gate lines. With clkmux extracted, a 42 % bench clock leaves
about 155 ps of even/odd untrimmed at typical, and one code moves it by at most 2.2 ps at typical and
4.5 ps at slow (row trim_step). The code law, its gain against temperature and the trim bench are in
doc/trim.rst.

The duty sensor averages both mux clock pins through a two-pole rhigh and cap_cmim filter, and a
preamplified StrongARM comparator strobed by WCLK decides which is higher (doc/comparator.rst). The
logic swaps the comparator's inputs (CHOP) between two searches, so the mean code cancels the
comparator's offset. What the loop cannot see (sensor zero, select-pair offset, the last step) is
studied under mismatch in doc/dccmc.rst.

Driver
------

The driver has 48 current cells of 0.29 mA, 14 mA in all, into 50 ohm of rppd a side. Post code k
moves k cells from the main pair to the inverted post pair, so the current stays constant and
de-emphasis is 20 log10(48 / (48 - 2k)). Code 12 (6.0 dB) is the reset value and is used in the lane.

The 13 switched cells are four segments of 1, 2, 4 and 6 identical cells, and each segment is one
subcircuit instance, because ngspice evaluates every device at every time step whether its gate moves
or not. Thirteen single-cell instances were about a third of the CPU of every deck that holds the
driver. A segment's cell count is the instance parameter units, which multiplies the m of each of its
devices. We don't give the instance m=N, since ngspice 45 then replaces the m of the kit's devices
(subcircuits themselves) by N instead of multiplying it, and each cell's tails would lose two thirds
of their width. The logic decodes code k to segment enables POSTS[3:0] whose sizes add up to k.
Codes up to 7 are binary on the 1, 2 and 4 segments, and from 8 on we take the 6 segment and k - 6 in
binary (12 is 6 + 4 + 2), so every code step still moves exactly one cell.

Each pad has the kit's 2 kV ESD diodes and an explicit plate capacitance, 200 fF a side in all,
because the kit's bondpad model is empty.

Bias
----

Every CML tail is a stack of 4u/1u NMOS units on one gate line, NBIAS, from the bias block. The bias
block copies the 100 uA reference into its line units at about the Vds of the driver's tails, so the
driver's 14 mA holds within 7 % at every corner, and a start-up boost settles the line within 42 ns at
slow, before the lane's check window. The IREF pin sits at one Vgs (0.52 V at typical, 0.61 V at
slow), which leaves the host's current source at least 0.5 V. The operating point of every tail is
in doc/headroom.rst.

Logic
-----

The logic is synthesisable SystemVerilog in rtl/, with one top, tx_logic, on CK312 and the WCLK it
divides from it. prbs7 is as in the first lane, and so is ser16to8, but for a copy of its /2 flop that
drives the byte select, so that the flop itself drives WCLK alone. RST sets every flop at once, and a
synchroniser on CK312 (resetsync) releases the CK312 flops on the second CK312 rise after it falls
and the WCLK flops on the third. WCLK is held until the second and first rises on the fourth, so
every flop sees the same first edge as before, and the WCLK flops' reset tree can be delayed past
their clock tree without taking the CK312 flops' recovery time. The register port is 8 bits wide
with 16 addresses and synchronous on WCLK. Its map is in the datasheet (Registers).

After reset the sequencer waits 256 word clocks for the bias and the sensor filter, then runs the
chopped search (dccsearch). The first search runs with CHOP low and the second with CHOP high, and
the decision to raise the code is CMP XOR CHOP.

Each search is an 8-step successive approximation, MSB first, that ends with a bracket: its code c
and c + 1, between which its own null lies. Every decision waits 64 word clocks for the filter, then
takes comparator votes until one side leads by 5 or 95 votes are in. A clear input costs 5 votes and
one within the comparator's noise gets as many as it needs.

The bracket is then confirmed one whole code outside it, at c - 1 (must raise) and c + 2 (must
lower), where a noisy comparator still has a code of margin. A failed confirmation moves the bracket
one code that way and confirms again, at most three times, and a bracket whose confirmation codes
would leave codes 1 to 254 fails. The two codes may differ by at most the spread limit (19 codes,
below), and the code applied is the mean of the two nulls, (c1 + c2 + 1)/2, with a half-way mean
taken down. Nothing is checked at the mean, where both chop states agree whenever the comparator's
offset exceeds a step.

A failed attempt retries, and at 4096 word clocks from reset the logic sets DCC_FAIL and parks the
code at the last mean. With a quiet comparator, calibration takes 1638 word clocks (256 to settle and
two searches of ten decisions of 69). The averages with the logic bench's noise are given under DR18
in the design review (doc/design_review.rst).

The DAC code decodes to SIGN, seven thermometer lines of 16 LSB and four binary lines. Code 0 is
decoded as code 1 because the magnitude stops at 127. Assertions hold the codes in range, the
confirmations inside codes 1 to 254, CHOP still within a search, DCC_DONE and DCC_FAIL never both
set, and the end of calibration within 4096 word clocks.

Spread limit
~~~~~~~~~~~~

The spread limit must hold every offset that the lane bench's model part runs, the larger of 10 mV and 4 sigma
of the comparator's measured offset (4 x 1.12 mV), at the corner where the sensor gives the fewest
millivolts a code. That is fast, at 1.25 mV a code on its 50 % table with the tail-like DAC reference.
There 10 mV a side puts the two searches 16.0 codes apart, and 3 codes more cover a bracket that noise
has moved, so the limit is 19.

The logic bench's must-fail offset comes from the limit. It is the least offset, on a 0.5 mV grid,
that puts the searches 4 codes past the limit on every table the bench runs, which is 18.5 mV on
today's typical and fast tables. An offset that large also lies outside the threshold trim's range
at fast (+-15.6 mV).

Search under noise
~~~~~~~~~~~~~~~~~~

Bench logic runs the search in Verilator with comparator noise of 1 mV rms a strobe and 0.39 mV of
filter noise, 1000 runs each at typical 50 %, fast 42 % and fast 58 % and 40 runs on every other
condition, each run with its own seed. In the clean-clone sign-off run of 569e52b (RTL on the model):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - false DCC_FAIL at typical 50 %, fast 42 % and fast 58 %
     - 0, 0 and 0 of 1000
     - at most 3 of 1000, so that the 95 % upper bound stays under 1 %
   * - 95 % upper bound of the false-fail rate at each of the three
     - 0.37 %
     - under 1 %
   * - accepted codes more than 1.5 codes from the null, all noisy runs
     - 0 of 4560
     - printed

The 1 mV a strobe is ten times the comparator's own estimate (0.10 mV at typical,
doc/comparator.rst, Noise).

Threshold trim and tracking
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The code the search finds is right only at the temperature and supply of calibration. The trim gain
changes with temperature, so the null moves, by about 30 codes between -40 and 105 C with the first
DAC reference. After DCC_DONE the logic therefore keeps following the null while data flows
(dcctrack). It does this in two parts: a chopped search that cancels the comparator's offset in its
threshold, and then tracking with CHOP low that judges by moving the threshold, never the DAC.

The comparator has a threshold trim, a 5-bit offset-binary code on TSIGN and TMAG[3:0] (16 adds
nothing, above 16 TSIGN is high and TMAG is the code minus 16, below it TMAG is 16 minus the code, and
code 0 is taken as code 1). A higher code pushes CMP high, as a larger input with CHOP low does. With
the DAC code held at the accepted one, the logic waits 64 word clocks for the filter to settle there
(the DAC search ends on a confirmation code) and then runs the same chopped search on the threshold
code: five successive-approximation steps in each chop state, sequential votes, confirmation a code
outside each bracket, and the mean of the two codes as the trim. dccsearch serves both searches with
its code width as a parameter. Since the DAC does not move, only the preamplifier settles between
decisions, so each waits 8 word clocks instead of 64, and the threshold search ends about 250 word
clocks after DCC_DONE. The two threshold codes may differ by at most 6. The DAC code can sit up to a
code from its null, which spreads them by about two steps, noise can move each bracket by a step,
and two steps are spare. A threshold search that fails this, or ends on a rail, clears DCC_DONE,
sets DCC_FAIL and leaves the code at the accepted one.

Tracking then runs with CHOP low and the threshold at the trim, or at THRESHOLD_OVERRIDE while its
enable is set. Every tracking interval (TRACK_INTERVAL, 256 word clocks at reset) it moves the
threshold one step down, waits 8 word clocks and takes sequential votes as the search does. A firm
"raise" there means that the sensor reads more than a step of input, so the null lies more than about
a code above the applied code, and the code steps up by one. If not, it moves the threshold one step
up and asks for a firm "lower" the same way, which steps the code down by one. A vote run that
reaches 95 votes without a lead of 5 moves nothing. Each question takes about 15 word clocks when
the answer is clear. The interval is counted from the end of the last question, whether it stepped
or not, so two steps are always more than an interval apart (270 word clocks at least in the
logic bench's hold cases). The DAC is never moved to judge, so the clock only moves by the one step
it takes, and the first judgement after a step waits 64 word clocks for the filter.

For example, at typical with -10 mV of comparator offset the threshold search settles on code 24
(+10.4 mV on a trim of 1.3 mV a step), and a code loaded three above the null (40 against 37.45) is
brought to 38 in two steps, 0.55 code from the null. The code then stays, since the null is within the
step's worth of input either side.

That step's worth is also how far the code may sit from the null without moving: a step of T mV,
a threshold left e mV off the offset by the trim's resolution and the search's noise, and g mV a
code give a band of (T + e)/g codes either side. With a trim step of about a code and e up to half a
step, that is 1 to 1.5 codes, and the logic bench's cases that end more than a code from the null
(Tracking in the logic bench, below) sit at its edge.

A broken sensor must not walk the clock away. Tracking does not step past codes 1 and 254, which
keeps every code it applies inside the DAC's range. A step that would take the code more than
TRACK_REACH codes (27) from the code DCC_DONE accepted clears DCC_DONE, sets DCC_FAIL, parks the code
at the accepted one and stops tracking. The reach is the spread limit (19) plus the sensor null's
largest drift over temperature, 7.7 codes between the cold and slow 42 % tables (the same process and
supply), taken as 8. Both are parameters of dcctrack. A comparator stuck high from DCC_DONE on, with
the threshold search skipped by its override, walks up 27 steps in about 7,100 word clocks and is
parked back.

A restart (CONTROL bit 3) is always the whole calibration from reset state, with the threshold back
at 16. There is no search from a stored code. Tracking moves only while one chop state's answer is
firm, so a loop started from a stored code without a chopped bracket would stop short of the null by
the width of the comparator's offset (DR25 in the design review).

A tracking load (CONTROL bit 7) takes DCC_OVERRIDE as the applied and accepted code, sets DCC_DONE,
clears DCC_FAIL and the time-out, and lets the filter settle there for 64 word clocks. No DAC search
runs. If a threshold search has already passed, its trim is kept and tracking starts at once, so a
load a few codes off walks back to the null. If none has, the threshold search runs at the loaded
code (or the threshold override is used while its enable is set). A part in the field can resume
from a known code this way, and the closed loop on transistors starts from dccmc's code. TRACK_ENABLE
(CONTROL bit 5) switches tracking off, STATUS bit 4 shows it running and TRACK_STEPS counts its steps.

Assertions hold the tracked code within the reach of the accepted one, CHOP low while tracking judges,
the tracking lines known, the threshold search at the accepted code, a judgement only with a trim
that a search found or the override, and the code parked whenever tracking has stopped.

Mode changes
~~~~~~~~~~~~

Bring-up writes the registers in any order and at any moment, so the logic keeps the same rules
whatever state a write finds it in. They came out of a review of the first tracking logic, whose
failing sequences are in the design review (DR34 to DR38, DR40) and in Design failures.

- The applied code is DCC_OVERRIDE while the DCC override is enabled and the logic's code
  otherwise. Every change of it, the override's start and end included, restarts the 64 word clock
  settle before anything is judged.
- Nothing is judged while the DCC override holds the code. The DAC search is parked, the threshold
  search is stopped and runs again from its start after the release and a settle, and tracking
  waits. An override during the settle count or the DAC search restarts calibration from the settle
  count when it is released, since the search judged a code that was not applied. STATUS then shows
  neither READY nor DCC_DONE until the new search ends.
- Tracking resumes once the code has settled and an interval has passed, however long it was
  switched off or overridden. The interval counter stops at 1023 word clocks, above any interval.
- The threshold search runs only at the accepted code, the DAC search's or a loaded one, because
  its spread check of 6 trim steps holds only within about a code of the null. Three codes off, the
  two chop states differ by twice the input, 7.3 steps at typical, so a search there ends in DCC_FAIL.
- A trim that no search found is never used to judge. Tracking uses the trim found or the threshold
  override, and clearing the override before a threshold search has passed restarts calibration
  (the reset trim of 16 would otherwise walk the code by the comparator's offset, 6 to 7 codes at
  10 mV). Setting the threshold override during the threshold search ends that search.
- DCC_FAIL comes on the same edge as the park at the accepted code. A vote is taken into account only
  when tracking is enabled and no override holds, and the reach check uses the same gate, so
  CONTROL written on the deciding edge can at most cancel the step.
- The DAC search runs with the threshold at 16, and the threshold override acts from DCC_DONE on.
  The chopped mean cancels any fixed threshold, but one changed between the two halves would shift
  it (a threshold override set during the CHOP-high half once gave an accepted code 3 codes off).
  A write that moves the threshold in force during a tracking question drops the question, which
  starts again and waits for the comparator.
- A restart parks the running search at once. Left running, a search could finish on the very edge
  where the new settle count ends, and the sequencer took that stale pass as DCC_DONE at code 128.

Tracking in the logic bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Bench logic runs 21 tracking cases on the 42 % tables of tests/cases with the threshold trim tables
that the threshold bench measured at each corner (1.32 mV a step at typical, 1.04 mV at fast). The
offsets are 0 and plus and minus 10 mV (the larger of 10 mV and 4 sigma). The ramp runs between the
slow tables (105 C) and the cold ones (-40 C), the same process and supply, which move the sensor
null from code 49.6 to 57.3 and back over 50,000 word clocks each way. The figures below are from
the logic bench of the clean-clone sign-off run of 4fd89cd (RTL on the model). Distance is the
code's largest distance from the null at any word clock after DCC_DONE, excursion its largest
distance from the accepted code, and gap the least word clocks between two steps.

.. list-table::
   :header-rows: 1

   * - Case
     - Noise
     - Distance (codes)
     - Excursion (codes)
     - Largest even/odd (ps)
     - Gap (word clocks)
     - Result
   * - hold 100,000 word clocks, typical, 0 and +-10 mV
     - bench
     - 0.89, 0.89, 0.89
     - 1, 1, 1
     - 2.35
     - none, 294, 284
     - held
   * - hold 100,000 word clocks, fast, 0 and +-10 mV
     - bench
     - 0.06, 1.06, 1.06
     - 0, 1, 1
     - 1.61, 3.46, 3.46
     - none, 270, 270
     - missed at +-10 mV (1.06 codes)
   * - ramp slow (105 C) and cold (-40 C), 50,000 word clocks each way, 0 and +-10 mV
     - bench
     - 1.14, 1.48, 1.66
     - 8, 8, 7
     - 5.40, 4.97, 6.41
     - 5423, 4579, 4264
     - held, under 16 ps
   * - comparator stuck low or high from DCC_DONE, threshold search
     - none
     - 0.89
     - 0
     - 2.35
     - none
     - DCC_FAIL from the threshold search, code kept
   * - comparator stuck low or high from DCC_DONE, threshold override
     - none
     - 27.89, 26.11
     - 27, 27
     - 60.84, 52.01
     - 283, 270
     - DCC_FAIL at the reach, code parked back
   * - restart 2000 word clocks into tracking, typical and fast, +10 mV
     - none
     - 0.11, 0.06
     - 0
     - 0.29, 1.61
     - none
     - fresh DCC_DONE at the first search's code
   * - tracking load 3 codes off, typical, 0 and +-10 mV
     - none
     - final 0.11, 0.89, 1.11
     - 3, 2, 2
     - 5.81, 6.48, 5.81
     - 283, 270, 283
     - missed at -10 mV (stops 1.11 codes off)
   * - tracking load 3 codes off, fast, 0 and +-10 mV
     - none
     - final 0.06, 0.06, 0.94
     - 3, 3, 2
     - 3.78, 7.12, 3.78
     - 283, 270, 283
     - settled within a code

The cases without noise agree between Icarus and Verilator. A missed case is listed by the bench and
does not count in its failures (Design failures, Tracking holds the code up to a code and a half from
the null). The three misses lie 1.06 to 1.11 codes from the null, at the band's edge, where the
even/odd is under 6 ps. The tracking loads in this table set the threshold override with the load,
as the first closed loop did, so each tracks with the trim that cancels its offset.

Mode changes in the logic bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model takes a schedule of register writes and steps of the incoming duty at given word clocks,
counted from the release of reset or from the first DCC_DONE. It counts, from the release on, the
votes taken while the DCC override holds the code, the least word clocks from a change of the applied
code to a vote, the word clocks with DCC_FAIL and the code off the accepted one, and the least gap
between steps. The bench runs the design review's sequences at typical and fast without noise in
Icarus and Verilator, and again at the bench's noise (1 mV a strobe and 0.39 mV in the filter), each
with its own seed, in Verilator:

.. list-table::
   :header-rows: 1

   * - Case
     - Finding
     - Writes (word clocks)
     - Must end
   * - off-window
     - DR34
     - tracking off at DCC_DONE + 500, the null moved 5 codes at + 1050, tracking on at + 1600,
       20,000 word clocks on
     - tracking within a code of the moved null, after at least 4 steps
   * - override-after-done
     - DR35
     - DCC override (128, its reset value) at DCC_DONE + 1, released 300 later
     - tracking within a code of the null
   * - override-window
     - DR35
     - DCC override 50 codes above the null at DCC_DONE + 1001, released 300 later
     - tracking within a code of the null
   * - threshold-override-cleared
     - DR36
     - THRESHOLD_OVERRIDE 8 and its enable at word clocks 20 and 21, +10 mV of offset, the enable
       cleared at DCC_DONE + 2000
     - a second calibration, then tracking within a code of the null
   * - reach-on-disable
     - DR38
     - comparator stuck high from DCC_DONE with the threshold override, tracking off on the edge
       before the reach step's vote decides, on again 1000 word clocks later
     - DCC_FAIL with the code parked
   * - load-trim-found
     - DR40
     - tracking load 3 codes above the null at DCC_DONE + 1001, +10 mV
     - back within a code of the null, the trim kept
   * - load-none-null
     - DR40
     - tracking load at the null's code at word clock 21, +10 mV
     - the threshold search passes there (the trim that cancels the offset), tracking
   * - load-none-off
     - DR40
     - tracking load 3 codes above the null at word clock 21
     - the threshold search's spread check fails, DCC_FAIL with the code parked

Every case must also take no vote under the DCC override and none within 64 word clocks of a change
of the applied code, never show DCC_FAIL with the code unparked, and keep its steps an interval apart
(DR37, whose test is the hold cases' least gap above). The bench then walks every write of bring-up
through every state of calibration and tracking. An undisturbed run at typical with +10 mV is traced,
and for each state (the settle count, the DAC search and its confirmation in each chop state, the
settle before the threshold search, the threshold search, waiting, and asking up and down) each of
nine writes lands two word clocks into its first occurrence: tracking off for 1100 word clocks, a DCC
override for 300, the threshold override set, set and cleared 500 later, a restart, a tracking load
at the null and 3 codes off, TRACK_INTERVAL 16, and writes to the read-only registers. One more case
writes a restart 258 word clocks before the undisturbed DCC_DONE, so that its settle count ends on
the edge where the abandoned search would finish. Each walk case runs 6000 word clocks after its
first result in Verilator and must end tracking within a code of the null with the accepted code
within a code of it too, or, for a load 3 codes off before any trim is found, either that or
DCC_FAIL with the code parked.

Run on the RTL before the mode-change rules, the findings' cases all missed but load-trim-found, and
39 of the 106 mode-change cases of that time missed in all (Design failures, Tracking through mode
changes). A review of the mended RTL then found the threshold override acting on the DAC search and
the restart's stale pass, which three walk cases miss on that RTL. On today's RTL none of the 107
cases without noise misses, and the calibration cases gave the same codes and word clocks as before.
Of the 16 noisy runs of the findings' sequences one misses: override-window at fast ends 1.06 codes
from the null, with no vote under the override and none too soon after a change, because its
threshold search found one trim step off under noise and the code sits at the edge of the tracking
band, as in the fast hold cases (tracking-hold in signoff/pending). The tracking cases kept their
codes, and took fewer steps where the interval is now counted from the end of a question.

Model
-----

The real-number model in model/ is SystemVerilog that Icarus (or Verilator, for the logic bench's
long batches) runs around the real tx_logic. The parts are:

- the clock buffer, a table from code to even/odd at the main mux output, measured at the same
  corner with the lane's own 42 % clock and loads (dcc_clock.sv);
- the sensor, its two-pole filter of the difference of the CK and CKB averages, Vdiff = gain x
  evenodd + zero, updated each word clock, and a comparator with its offset and its threshold trim
  (a code-to-mV table) whose inputs CHOP swaps (dcc_sensor.sv);
- the far-end signal, the superposition of the driver's measured pulse response through pads and
  channel, with a main weight of (48 - k)/48 and an inverted post weight of k/48 one UI later, and
  odd bits moved by the residual even/odd (farend.sv).

For tracking over temperature, the clock buffer and the sensor also take their table, gain and zero
at the cold end of the range, and a weight blends each linearly between the two ends (0 at the cold
end, 1 at the corner's own table). A temperature ramp holds the weight at 0 until DCC_DONE, so that
calibration happens at -40 C, then takes it to 1 and back. After each run the model prints its
tracking figures: the code's lowest, highest and largest distance from the accepted code, the
largest distance from the null of the blended table at each word clock, and the largest even/odd.

ngspice's devices are silent in transient, so the comparator's noise enters the model as two seeded
terms, sized from the schematic's noise estimate (doc/comparator.rst). One is a Gaussian drawn at
every strobe for the preamplifier and the StrongARM. The other is the filter resistors' noise, which
the slow pole holds across strobes. Both are zero unless a run asks for them.

The lane bench's model part measures every parameter at the corner, runs the search and prints the
code, the word clocks to DCC_DONE (4097 when it ends in DCC_FAIL), the predicted even/odd and eye,
and a dual-Dirac estimate of the horizontal margin at 1e-12 with 1.2 ps rms of random jitter, each
under a name that no transistor figure has (model_code, evenodd_predicted_ps, model_eye_height_mv,
model_eye_width_ui). The transistor lane then runs at the code found. When the search ends in
DCC_FAIL there is no code to run the lane at, so the bench stops after the model's figures and
exits 0, which keeps them in the sign-off run. ``python3 -m slotdriver.model`` runs the model part by
hand. The bit error rates behind the margin come from the model alone, since a transistor run of 128
bits proves no low error rate.

The plot below shows the logic's calibration on the model at typical, with the committed 42 % clock
table of the extracted clkmux and +5 mV of comparator offset, no noise (``make figures``, model).
Each search ends with its two confirmations, one code below and two above its bracket. The CHOP-low
search ends at code 41 and the CHOP-high search at 33, and their mean, code 37, is applied after
1638 word clocks, against a null at code 37.44.

.. image:: img/training_typ.png
   :alt: Duty training on the model at typical

The dual-Dirac bathtub of the model's far-end eye at typical, at code 37 with 1.2 ps rms of random
jitter, opens 0.812 UI at 1e-12. It was made by ``make figures`` on the run folder of the model at
typical of the clean-clone sign-off run of 64ccda8 (then a bench of its own), and it is an estimate
from the model. The run of
569e52b gives the same 0.812 UI (row horizontal_margin).

.. image:: img/bathtub_typ.png
   :alt: Bathtub of the far-end eye at typical

Channel
-------

channel/channel.spice is the bench's own model of about 1 m of FR4-class stripline, 100 ohm
differential. Skin and dielectric loss are fitted by RL and RC branches in 40 lumped sections, the
delay is carried by ideal T lines (rel=10), and a package (1 nH, 0.3 pF) sits at each end. It is
generated by ``python3 -m slotdriver.channel --netlist``.

Its loss is 14.0 dB at 1.25 GHz (``make channel``, channel model), and its transient pulse matches an
FFT of its S21 from .ac within 0.02 % of the peak (tests/test_channel.py). No compliance with a
standard is claimed.

.. image:: img/channel_loss.png
   :alt: Channel loss
