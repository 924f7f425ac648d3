Design review
=============

The plan was reviewed once, before any circuit was designed, by reviewers who worked concrete cases
through it. Each finding below is kept with its failing case, its severity, the fix that went into
the plan or the circuits, and the test or run that covers it. A covering test that does not exist yet
is marked pending, and the same item stands in the open-items list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A comparator offset of +5 mV makes both chop states agree at the mean code, so a bracket
       check there retries until time-out on about 75 % of parts.
     - Breaks calibration
     - Each search is checked in its own chop state, the two codes may differ by at most 32, and
       nothing is checked at the mean.
     - Pending: logic bench on the model with offsets of 0, 1.4, 5 and 10 mV at 42, 50 and 58 %,
       and the 25 mV and 35 % failure cases.
   * - DR2
     - A 42 % clock needed 56 of 64 codes a side, so a 15 mV offset or the fast corner put a chopped
       search on the rail.
     - Breaks the trim range
     - 8-bit offset-binary code, a sign-magnitude DAC of 127 steps a side at about 2 ps a step, and a
       range budget at the lowest-gain corner. The DAC is built that way in circuits/dccdac.spice and
       the budget script computes the spare codes.
     - Pending: trim bench at every corner with 42 % and 58 % clocks and the distance to each rail.
   * - DR3
     - The DAC gain assumed a sinusoidal clock, so with sharp bench edges the reach was about half.
     - Breaks the trim range
     - The first clkbuf stage has a deliberate pole of about 100 ps and the DAC is sized from that
       stage's own slew.
     - Pending: trim bench printing the first stage's 20-80 % time beside the code law.
   * - DR4
     - A 0.55 V typical swing is 0.49 V at fast, below what a latch needs, and the cold slow corner was
       never simulated.
     - Costs headroom
     - 0.6 V swing at the best-case resistor corner, the locked cold corner, and a 64 WCLK wait a step.
     - Pending: operating-point report of every tail and swing at all four corners. The lane already
       runs at fast and cold with no bit error (sign-off run, schematic), and
       benches/div2cml_startup.spice shows the divider locking at every corner.
   * - DR5
     - The sensor cannot see the select pair's own offset, 3.7 ps sigma with a small pair.
     - Costs the trimmed row
     - Select pairs sized for 2.5 mV sigma in circuits/mux2cml.spice.
     - Pending: dccmc make target with mismatch in the select pairs only, the loads only, then
       everywhere.
   * - DR6
     - With the latches of the first plan, E and O were sampled on opposite clock phases and setup at
       slow was -98 ps.
     - Breaks the handoff at slow
     - Five latches, both CMOS-input latches transparent while CK is low (circuits/lane.spice).
     - Handoff bench (bench handoff, row handoff_setup) with both CMOS-input latches and the
       untrimmed 42 % clock, run by signoff at all four corners: least setup 391 ps at typical, 273 ps
       at slow, 286 ps at cold and 469 ps at fast (schematic). The lane runs at slow with no bit error.
   * - DR7
     - A 1 % mismatch of the second clkbuf stage's loads reads as 2.7 ps of even/odd that the loop
       then builds in.
     - Costs the trimmed row
     - Second-stage loads of 40 um2 or more each, to be drawn common-centroid.
     - Pending: a deck with a forced +1 % stage-2 load, and dccmc printing each sample.
   * - DR8
     - A mismatch run could not afford to take each sample's code through the sensor.
     - Verification gap
     - Short transients give each sample's sensor zero, comparator offset and code law, and the RTL
       search on the model finds the code.
     - Pending: the closed loop on three samples agreeing with the short method within one code.
   * - DR9
     - The trim rows measured reach from the 50 % code, which says nothing about a 42 % clock.
     - Verification gap
     - The rows trim_range_42 and trim_range_58 hold the least even/odd over all codes with those
       clocks.
     - Pending: trim bench at every corner.
   * - DR10
     - A linear code law in the model left 7 to 18 ps of even/odd in the transistor lane.
     - Costs margin
     - The model's clock buffer is a code-to-even/odd table measured with the lane's own clocks.
     - Pending: the lane printing measured and predicted even/odd side by side. The lane already
       prints the measured figure (evenodd_ps).
