Design failures
===============

Each entry is a design failure met while the first cut of the lane was built, with its cause and the
fix that went in. Open ones say so.

Clock path
----------

Two-stage clock buffer switched partly with the trim applied
   With the DAC offset on, the output stage saw only about 0.3 V in the weak phase, and the sensor
   read 54 mV at the true null, about 22 codes off. We added a 0.8 mA limiter between the slow first
   stage and the output stage, which brings it to 2 to 4 mV. clkbuf has three stages for this reason.

First-stage pole too slow with a wide output pair
   The 48 um output pair's gate capacitance stretched the first stage's 20-80 % to 170 ps. A smaller
   cap_cmim and the limiter, which isolates those gates, set it back to about 130 ps.

Clock edge target of 80 ps not met (open)
   CK reaches 118 to 137 ps (20-80 %) into the lane's clock load. The first stage's slope is capped by
   its 100 ps pole and the headroom left with the trim offset, and the output stage's gain is low with
   its tail at 0.4 V. A cross-coupled load and wider pairs gave nothing. A 150 ohm output stage at 4.2
   mA with a 48 um pair and a 1.2 mA limiter took the clkmux bench from 137 to 114 ps at typical, and
   120 ohm at 5.4 mA with a 1.8 mA limiter reached 106 ps, for 3.3 mA more. The limiter's output still
   takes 100 to 160 ps, because it follows the first stage's ramp (about 4 mV/ps differential at the
   crossing) with a gain near 2, and the output stage adds another gain near 2. Reaching 80 ps needs a
   further gain stage. The cost is small: the muxes and latches switch on the crossing of CK and CKB,
   which the trim places, and the unequal edges reach even/odd only through the sensor null (the next
   entry, about 5 ps). On the handoff, div2cml and cml2cmos at slow with 150 ps clock edges instead of
   80 ps take 2.2 ps longer from CK to CK625 (293.0 against 290.8 ps), against 273 ps of setup.
   Measured on each net between 20 and 80 % of its own swing in the lane, CK takes 136 to 157 ps at
   the four corners, and CKB rises in 166 to 184 ps but falls in 110 to 122 ps. The new bias and the
   711 ohm first stage left this as it was (157 and 154 ps on CK at slow before, 155 and 155 after).

Clock stopped at code 255 at slow once the tails got their current
   With the bias line copying the unit at the tails' Vds, the first stage's tail carries 0.46 mA at
   slow instead of 0.35, and the DAC 0.26 mA instead of 0.20. At code 255 the loaded side then fell to
   0.39 V through 945 ohm at the worst-case sheet, the limiter and output stage swung only partly and
   the muxes stopped, so the trim table could not be taken. A 711 ohm load with 103 fF keeps the pole
   near 100 ps and keeps the clock running at code 255 at slow and cold and at code 0 at slow. With
   the present 17-unit LSB line, code 255 at slow gives 0.55 V of CK swing and -475 ps of even/odd,
   and code 0 gives +145 ps (42 % clock), so the range at slow is still lopsided and wider than the
   trim needs on the negative side (open, with the trim range rows).

Final mux tails squeezed at slow (accepted)
   The select pairs take their gates from CK's low level, so the mux2cml tail sits at 0.14 V of Vds at
   slow and 0.12 V at cold. With the bias line copying the unit at the driver's tail Vds it gives 0.93
   of its 1.2 mA at slow (0.87 before) and 0.553 V of held swing (0.477 before), the least margin of
   any CML swing in the headroom report. We accept it because the far-end eye and PRBS rows at slow
   and cold, which it bears on, are met with it, and the headroom report keeps track of it.

Sensor null about two codes from the true null
   Unequal rise and fall edges of the trimmed clock leave 2 to 4 mV between the averages of CK and CKB
   at the true null, about 5 ps of even/odd. Bench dccmc measures each sample's sensor zero and
   trims with it, so the row evenodd_trimmed carries this term (doc/dccmc.rst).

Trim sweep bench lighter than the lane
   The clkmux bench that picks the lane's trim code loaded CK with seven 4 um pairs and the muxes
   with small pairs, where the lane has 16 um latch and divider clock pairs and a 32 um predriver
   pair. Its code left 6 ps of even/odd in the lane at typical and 21 ps at slow. The bench now loads
   clkmux with the real latches, divider and predriver, which moves the code by three steps. A few
   ps between the bench's 1010 pattern and the lane's data remain (open, the model's code-to-even/odd
   table and its side-by-side print will carry it).

Bench parameter named after a built-in function
   A deck parameter called ``sgn`` is an ngspice function, so SIGN stayed low for every code with no
   error. It is named ``polarity`` now.

Trim DAC code changes took nanoseconds to settle
   The first dccdac switched its cells off at their drains. A cell switched off fell into triode, and
   its channel charge pulled NLSB, a few pF of cell gates on a subthreshold diode, down by 2 to 4 mV.
   The line took about 6 ns to recover, so a code table stepped every 2 ns read up to 25 ps off its
   static values. Dump switches to VDD cut the kick to about 1 mV, but the cells' drains still
   followed MAG. The cells are now cascoded from a cascode diode on the reference side, which holds
   their drains at NLSB, and the sign switches went from 2 to 8 um so that MAG stays near 0.5 V and
   the cascodes saturated at full scale. A 64-code step now leaves under 4 ps, decaying, and a 16-code
   step about 1 ps.

Trim DAC lost monotonicity at the thermometer boundaries
   The DC sweep of the first dccdac at typical gave 0.67 uA less at code 112 than at 113 (and the
   same at 143 and 144), since a 37 uA thermometer cell through its 0.5 um switch sat lower than the
   15 LSB of binary cells it replaces. The thermometer switches are 2 um and the 8 LSB switch 1 um
   now, and with the cascodes the smallest step over codes 1 to 255 is 1.2 to 1.6 uA at the four
   corners.

Trim DAC's binary LSB 4 % short of a sixteenth of a thermometer cell
   The DC sweep of the cascoded dccdac at typical (trim.dac_currents) gave 1.30 uA a binary LSB
   against 1.36 uA for a sixteenth of a thermometer cell, so each major carry (143 to 144, 207 to 208,
   239 to 240) stepped 1.32 LSB. The thermometer cascodes were single 8 um devices and the binary
   ones 0.5 to 4 um, and the narrow devices sat at another threshold, which moved their cells' drains
   and, through the unit sources' output conductance, their current. Every cascode, the reference
   diode's too, is now made of 0.5 um fingers, one a unit, and the largest DNL over codes 129 to 255
   fell from 0.32 to 0.017 LSB at the four corners.

Full-scale trim code stopped the clock
   With a 1.8 uA LSB, code 255 with the 42 % bench clock left CK without a single crossing at the slow
   corner. A stopped CK stops WCLK and the search with it, so no time-out could flag it. A 1.5 uA LSB
   kept the clock running but gave a 5.3 ps step at slow next to the rails, where the slow corner's
   gain is about twice the fast corner's. The LSB is 1.3 uA now (17 diode units in place of 12).

Trim gain doubled from cold to slow
   The DAC's reference was a 0.92 um device on NBIAS with its drain a PMOS diode drop below VDD,
   while every tail copies NBIAS at the bias line's low Vds. Hot it drew 25 % more than a tail-like
   copy and cold 7 % more, and its PMOS mirror ran out of Vds at -40 C and passed 89 %. The LSB's
   share of the first stage's tail rose 1.35 times from cold to slow, the largest step went from 2.23
   to 4.50 ps and the 42 % null from code 32.7 to 62.5 at the same process and supply. The reference
   is now one bias unit under a cascode on the bias block's LINEG, mirrored 16:4 into the LSB line,
   and the 42 % and 58 % nulls move by 4.8 codes between cold and slow.

DAC reference mirror 7 % short at cold (accepted)
   NCAS sits at 0.94 V at cold, so the mirror's output has 0.20 V of Vsd against 0.59 V on its diode.
   At about 6 uA a 4u/1u finger it saturates (Vdsat 0.16 V), but its output conductance still costs
   7 % of the ideal quarter, against 1 % at typical. In the operating point of the DAC bench at cold
   (schematic) 4u/0.5u fingers lost 9 %, 8u/1u 6 % and 8u/2u 4 % for four times the area. The LSB's
   share of the tail is then 6 % lower at cold than at typical, and every trim row is met.

Idle supplies stopped the trim bench
   Some code changes stopped ngspice with a time step too small, naming the branch of the dutysense
   or pad supply, at three corners. Those supplies carry almost no current. Slower code edges and a
   shunt on every node did not help. In the trim bench dutysense now shares the latches' supply and
   the pads the driver's, which the lane's ideal supplies make no different.

Mux output crossings moved by the idle input (open)
   The lane's even/odd at the main mux output was +11.9 ps at slow and -9.9 ps at fast with the codes
   of the old sweep, while that sweep read within 0.1 ps of zero at the same codes. Loads, bias and
   supply explain little of it: the trim bench with the bias block and the lane's loads, on the same
   circuits and codes, reads -1.0 ps at slow and -4.4 ps at fast. The rest comes from the data. The
   bench's 1010 pattern holds A and B still, but with PRBS data latch 3 changes B just after CK rises
   and latch 1 changes A just after CK falls (at slow, where E arrives about 450 ps after the rising
   edge, later still). When the idle input changes within about 100 ps of the select edge, the mux
   crossing moves: at slow an even-opening crossing came 18 ps early (54.6 against 72.3 ps after the
   edge) when B changed, and an odd-opening one 4 ps late when A changed. At fast both came 8 to 11
   ps early. PRBS data on E and O timed 450 ps after CK at slow gave +25 to +39 ps, and 185 ps at fast
   gave -3 to +2 ps, in 4 ns windows of a few transitions each. The sign and the corner trend match
   the lane. The code table stays on the 1010 pattern, which reads the clock buffer alone, so the
   pattern term has to be carried beside it: the lane prints the measured and predicted even/odd side
   by side, and a bench with the CMOS tree's real E and O timing is needed to measure the term
   before the lane.

Bias and duty sensor
--------------------

NBIAS still moving at slow in the lane (open)
   With the low-voltage cascode reference the line settles within 1 mV by 42 ns at slow in
   benches/bias_tb.spice, but in the lane NBIAS still moves 2.5 mV across the 45 to 101 ns window at
   slow (0.3 mV or less at the other corners). Before the bias was rebuilt it moved 10 mV there. The
   lane's tails load the line with more gate and kickback than the bias deck, so the slow settling
   tail is longer there. A longer start-up or a stronger line at slow is the next thing to try.

Diode-only bias settled too slowly
   100 uA into about 12 pF of tail gates is a 76 ns slew. The bias now mirrors the reference 1:3 into
   a three-unit line diode and has a start-up boost that is off once NBIAS is within about 20 mV.

PMOS mirror of the bias left the copy NMOS starved
   An 8u/1u PMOS needed 0.89 V of Vsg, so NBIAS came out 20 mV low. A 16u/0.3u device runs at 0.60 V.

Boost sense balanced at the cold corner
   Unequal device widths in the replica made the boost stay half on at cold. The replica ratio is set
   by device count (5:6) now, with a high-threshold inverter.

SR latch on the StrongARM outputs locked its decision
   A NAND latch loaded the two outputs differently after each decision and held CMP at 0 for both
   signs of a 1.4 mV input. Inverters skewed to switch near 0.3 V now sit in front of a NOR latch,
   since both outputs first dip to about 0.45 V together.

First sensor filter split its poles and let ripple through
   25 kohm with 400 fF and 50 kohm with 120 fF gave poles of 17.8 and 4.8 ns and 80 uV of ripple. 20
   kohm with 540 fF and 59 kohm with 150 fF give 20 and 6.5 ns and about 50 uV.

Bias line copied the reference at the wrong Vds
   The line diode ran at Vds = NBIAS (0.56 to 0.71 V), while the tails sit at 0.2 to 0.35 V, and a
   4u/1u unit is near its knee there. The tails got 75 to 91 % of the line's unit current, least at
   slow. The 16u/0.3u PMOS mirror and the copy's unequal Vds added -6 % at slow and cold and +6 % at
   fast. In the lane the driver drew 11.4 mA at slow, 12.2 at cold, 13.8 at typical and 15.4 at fast.
   The reference and its copy are now cascoded at the same Vds (about 0.2 V), the mirror is built of
   2u/0.5u fingers, and the line's units are cascoded from a gate one 3 kohm rppd drop below VDD. Their
   Vds then follows the driver's tail node with VDD and the sheet (0.35 V at typical, 0.23 V at slow),
   and the driver's tails are plain 4u/1u units again. benches/driver_current_tb.spice gives 14.2 mA
   at typical, 13.5 at slow, 13.5 at cold and 14.8 at fast, and every other tail moves towards its
   design current at slow and cold. In the lane the driver draws 14.1 mA at typical, 13.2 at slow,
   13.4 at cold and 14.7 at fast. The bias draws 1.7 mA (2 mW at typical) for the faster line below.

Bias line still settling in the lane's check window
   At slow the boost released 7 mV short of the line's value, and the three-unit line (795 ohm into
   about 16 pF) settled the rest with a 12 ns time constant. In the lane NBIAS, averaged over 8 ns,
   rose from 0.690 V before the window to 0.698 V at 85 ns. The boost's sense compared NBIAS with the
   reference gate, which the line missed by the mirror error, so the release point moved by corner
   (7 mV short at slow and further short at typical and fast). The sense now copies two line units
   with their cascode against 7/8 of their PMOS share, and the line has twelve units (1.2 mA). With
   IREF ramped at 0 to 2 ns as in the lane, bias_tb settles within 1 mV by 36 ns at slow and by 13 to
   21 ns elsewhere, and NBIAS moves by less than 0.3 mV between 45 and 101 ns at every corner. Six line
   units left 2.5 mV to settle at 45 ns at slow. In the lane the window's NBIAS now wanders by about
   1 mV with the data pattern at slow, with no trend.

IREF pin left the host's current source no compliance
   The self-biased cascode put the reference's cascode gate on IREF, 0.2 V above the reference's own
   gate, so the pin sat at 0.88 V at typical and 1.02 V at slow. A PMOS current source in the host chip
   needs about 0.35 V and had 0.12 V at slow. The reference's gate is now on IREF, and the reference,
   its copy and the LINEG replica are cascoded from LINEG like the line's units, so all of them run at
   the line's Vds. One 4u/1u unit at 100 uA is out of saturation at that Vds at slow and needed 0.83 V
   of Vgs, so the reference and its copies are built of units at 50 uA. IREF now sits at 0.52 V at
   typical, 0.61 V at slow, 0.57 V at cold and 0.47 V at fast. The old reference had also been out of
   saturation at slow, and its copy got 3.6 % too little current. With an exact copy the line runs 20
   mV higher at slow, deeper in the unit's knee, and with the 4 um boost it was still 28 mV short 20 ns
   after IREF, so bias_tb needed 44.5 ns to settle within 1 mV. A 2 um boost gives 42 ns at slow and
   0.6 mV of drift over 45 to 101 ns (20 to 22 ns and under 0.01 mV elsewhere).
   benches/driver_current_tb.spice now gives 14.3 mA at typical, 13.9 at slow, 13.6 at cold and 15.0 at
   fast, and the bias draws 1.69 mA at typical (1.63 to 1.76 mA over the corners, up to 2.8 % more than
   before because the line now gets its full current).

Comparator offset twice its budget
   The StrongARM sat directly on the filter, and the sign-off run's dccmc bench gave 6.1 mV sigma
   of offset over its 20 samples at typical (-17.6 to +12.7 mV), against a budget of 3.3 mV. A hand
   run of the same seeds on benches/sensor_offset.spice gave 5.6 mV. Most of it came from the
   latch NMOS (1 um2, 5.5 mV sigma between the two). A strongly strobed StrongARM refers that
   mismatch to its input almost undivided. A preamplifier with rppd loads now sits between the
   chop switches and the StrongARM. Its pair is 48 um2 a side, its gain is 5.3 at typical, and its
   tail is four line units in series from NBIAS. The StrongARM's tail switch went from 4u to 1u
   and its pair from 8u/1u to 8u/0.5u. The same bench gives 1.12 mV sigma at typical and 1.09 mV
   at fast over seeds 1 to 20 (Duty sensor comparator).

First preamplifier lost its gain to the strobe
   A 16u/1u pair with 25 kohm loads, driving the StrongARM's 8u/1u pair directly, gave 2.2 mV
   sigma. The preamplifier's gain was 5, but at each strobe the StrongARM's tail pulled both
   outputs down by 0.4 V. The pair went into triode, and a 1 mV input left 0.9 mV at the
   StrongARM at the moment of decision. 150 fF of cmim on each output and a 0.5 um StrongARM pair
   keep the dip near 120 mV, and 1 mV now gives 4.5 to 6.8 mV at the StrongARM through the
   decision.

Preamplifier's Miller capacitance slowed the filter
   A 40u/1.2u pair loads INP and INN with 333 fF a side at typical, because its Cgd sees the gain.
   Even with the 150 fF second-pole capacitors removed, the differential slow pole was 36 ns at
   typical. The bench had read 24 ns, since it drove CKMP alone and the pair couples INP to INN
   through its tail. 28 fF cmim neutralizing capacitors bring the input to 213 fF. Both sensor
   benches now fit the poles to the differential response, which gives 22.8 and 7.8 ns at typical
   and 30.2 and 12.8 ns at cold. With 45 fF the neutralization overshot Cgd and the fitted poles
   came out complex.

Sensor testbench measured the poles at the wrong operating point
   dutysense_tb's ac run took CKMP at its dc value of 0 V and CKMN at the pulse's low level. That
   did no harm while only a StrongARM in reset sat on INP and INN, but it left the preamplifier's
   pair unbalanced and nearly off, and the bench read a slow pole of 16.4 ns at typical where the
   offset deck read 22.4 ns. Both clock sources of the measured sensor now have dc values at the
   clock's average.

Preamplifier near triode at slow
   With 25 kohm loads the outputs sat at 0.64 V at slow. There the tail carries 35 uA instead of
   26 and the rppd sheet is 10 % high. The pair had 0.09 V of Vds, and the gain fell from 6.0 at
   typical to 2.6. The loads are now 22 kohm, which gives 5.3 at typical and 5.1 at slow.

Weak strobe with a large latch missed decisions at slow
   A 1u/0.5u tail switch with 4u/1u latch NMOS cut the latch's share of the offset by a third. But
   it took 2.0 ns to resolve 0.2 mV at typical, and at slow it did not resolve it within the
   strobe. The latch stays at 2u/0.5u with a 1u/0.13u tail switch, which resolves 0.2 mV in 1.4 ns
   at slow.

Threshold trim sinking from the loads put the pair in triode at slow
   The first plan for the threshold trim was NMOS cells sinking current from PREP or PREN. At the
   decision a sink lowers both outputs by half the trim current, and at slow the pair had only
   46 mV of margin above Vdsat with no trim. A hand run with the full code's 8.3 uA drawn from PREN
   by an ideal current source put the pair 47 to 55 mV into triode and raised the input needed for
   balance from 27.6 to 29.2 mV. The trim now sources current from PMOS cells into the loads, which
   raises the outputs, and the pair keeps 138 mV of margin at slow with the full code. The largest
   cell keeps 94 mV at fast, where the outputs sit highest.

Threshold trim's magnitude switches leaked at ff and 105 C
   With 1u/0.13u magnitude switches, the off switches' leakage went to whichever output TSIGN
   selected, and at the ff-hot-low crossing TSIGN alone moved code 16 by 0.12 mV (DNL 0.056 LSB).
   Half-micron switches, as wide as their cells' share, bring that to 0.02 mV (DNL 0.012 LSB) and
   keep the largest cell 48 mV above its Vdsat there. Switches 1u long cut the leak further but
   left that cell only 2 mV above its Vdsat.

Threshold step at slow above the sensor's largest step (open)
   The trim's step follows the preamplifier's tail current over its gm, which grows 1.77 times from
   fast to slow. With the fast step at 1.04 mV, so that 15 codes reach 15 mV there, the slow step
   is 1.84 mV against the 1.7 mV that the sensor's step a DAC code reaches at most. Tracking at slow
   therefore judges with a threshold step somewhat wider than a DAC code. It stays open until the
   DAC's own step at slow is measured with its tail-like reference.

Clock division and CMOS tree
----------------------------

cml2cmos duty 48 % with a skewed first inverter
   The first inverter was skewed on the assumption that the amplifier swings only part of the rail,
   but it swings nearly rail to rail. A balanced, larger inverter gives 50.5 %.

mux2cmos too slow from clock to output
   The first cell had seven gates between CLK and Y, so CK625 to E took 345 to 390 ps and left 205 ps
   of handoff setup. The selector now serves as the A slave and as B's half-cycle latch, which gives
   about 150 ps. The YB selector takes its B input one gate later, to avoid a race with the new B bit.

div2cmos drove the CK312 net from its NOR gate
   About 65 fF of CK312 wiring and cell load on the NOR gave 400 ps from clock to Q and slow edges,
   and the SER launch raced CK312. A QB inverter and a 5/2.5 Q buffer fix it.

div2cml started late at the slow corner
   While the bias line ramps, the divider sits in its balanced state with both data gates at
   mid-rail. With 12 um data pairs the tail node fell to 0.2 V at slow, so the clock's low level still
   left the idle clock device on, both latches were partly transparent and the loop idled at small
   swing. The lane at slow locked only after 60 to 70 ns and lost 56 of 140 bits. Data pairs of 24 um
   and cross pairs of 16 um keep the tail node high and regenerate faster, and the start-up bench
   (benches/div2cml_startup.spice) now locks by 15.7 ns at slow and 11 ns or less elsewhere. The
   clock-to-D625 delay grew by about 35 ps.

CK to E and O slower than planned (accepted)
   The handoff delay is about 400 ps at typical against the 260 ps of the plan (about 95 ps div2cml, 140
   ps cml2cmos, 150 to 180 ps mux2cmos), so setup is 391 ps, not 540. It is still 273 ps at slow, so
   the row handoff_setup is met at every corner, and the datasheet gives it beside the budget.

Latch tails short of headroom at cold (accepted)
   With 16 um clock pairs, needed for headroom elsewhere, the latch tail sits at about 0.2 V at cold
   and gave 0.49 to 0.51 mA of its 0.6 mA. With the bias line copying the unit at the tails' Vds and
   the 10 um regenerative pairs of the next entry it gives 0.58 to 0.59 mA at cold and 0.59 mA at
   slow, with 0.70 to 0.72 V of held swing, and the tail sits at 0.23 to 0.24 V (Headroom at the
   operating point). We accept it because the rows it bears on at cold are met, and the headroom
   report tracks it.

Post-cursor latch took the next bit with fast devices hot
   Latches 3, 4 and 5 each close on the CK edge on which the latch before them opens. With fast
   devices and best-case passives at 105 C, latch 2's new bit reached latch 3 about 80 ps after CK
   crossed at the mux clock pins, when latch 3's clock, 55 ps late through its 2.2 kohm, had only just
   crossed. The 6 um regenerative pair could not pull back, and latch 3's held level sank to 0.12 to
   0.24 V. From that level latch 3's output crossed 44 to 74 ps after the next rise instead of 120 to
   136 ps, before latch 4, closing on that rise, held: latch 4 took the next bit at 12 of 24 edges,
   at 1.14 and at 1.26 V, with the clock at 50 % at code 128 or at 42 % at code 57, and at none of the
   locked corners (``python3 -m slotdriver.retime``, clkmux extracted). A 42 % clock at code 128
   passed, as its longer low phase let latch 3 regenerate. The shortest benches at the crossings held
   one latch each with a source as its input, so none had the chain with moving data. By hand at ff,
   1.14 V, 105 C and best-case passives, the lane at code 56 kept all 128 bits but gave a far-end eye
   of 33.1 mV and 0.48 UI, and the near-end fit of ``python3 -m slotdriver.taps`` 268 mV of main
   cursor, -63 mV of post cursor and 35 mV rms left over.

   Four changes were tried on the retime deck, fast devices and best-case passives at 105 C, by hand:
   the first, second and fourth at both supplies with a 50 % clock and at 1.14 V with 42 % at code 57,
   the third at 1.14 V with 42 % at codes 57 and 40.

   1. Hold-side clock device 32 um against the 16 um track device, so that the hold side takes the
      tail earlier: no wrong bit, latch 3's output 97 to 117 ps after the rise, but five more 16 um
      gates on CK, whose edge is already short of its target (Clock edge target of 80 ps not met).
   2. Latches 1 and 2 clocked through 3.3 kohm and latches 4 and 5 through 1.1 kohm, so that every
      latch closes before the one feeding it opens: no wrong bit, 74 to 92 ps, but latches 4 and 5
      then move about 30 ps sooner after the post mux's select edge (Final mux inputs moved during the
      select edge).
   3. Regenerative pair 8 um: no wrong bit, 108 to 114 ps, 108 ps with the trim past the null (a 42 %
      clock at code 40, where the 6 um pair missed all 29 edges).
   4. Regenerative pair 10 um: no wrong bit, 122 to 128 ps in every case and latch 3 held above
      0.50 V. This went in: it adds no clock load, and the latches' clock to Q grew 8 to 11 ps at
      the crossings (latch_tb). The rows retime_wrong_holds (the locked corners) and
      retime_wrong_holds_hot (fast process and passives at 105 C, both supplies) hold it, and the
      fault weak-hold puts the 6 um pair back. The lane at the same hand-run corner found code 56, kept all 128 bits, and gave
      123.0 mV and 0.83 UI at the far end and 271 mV, -71 mV and 7.6 mV rms at the near end.

Output stage
------------

Driver tails 14 % high
   A single 11.6u/1u device for 2.9 units copied too much, because the 4 um reference has a narrow
   width offset. Every tail was built from 4.2u/1u devices, three to a unit. Since the bias line
   copies the unit at the driver's tail Vds, plain 4u/1u units give the 0.29 mA.

Driver switches too small
   2 um switches dropped 0.41 V, so the tail sat at 0.26 V and gave 79 % of its current at slow, and
   the off switch conducted. The switches are 3 um now.

Driver tail gates settled in 60 ns through the enable switch
   DRVEN passed NBIAS to the driver's 5 pF of tail gates through a 2 um transmission gate, whose two
   devices sit near threshold with NBIAS at mid-rail. The driver current was still 13.3 of 14 mA at
   100 ns in the lane, so the eye and the energy were taken on a moving baseline. An 80 um gate
   settles it within 20 ns at typical. The creep that remained after 45 ns at slow and cold came from
   the bias line itself (see Bias and duty sensor) and from the channel's common mode (next entry),
   not from this gate, whose output follows NBIAS within 1 mV in every 8 ns average of the lane at
   slow after 37 ns.

Driver supply current moved with the channel's common mode (accepted)
   When the tails start, the pads' common mode falls from 1.10 V to about 0.82 V. The far-end
   receiver floats in common mode, so the channel's common mode settles over many round trips, and
   its charge flows through the back-termination. In the lane at slow the pads' common mode still
   falls by 7 mV across the check window (0.829 V at 45 to 53 ns, 0.822 V at 93 to 101 ns), which moves
   the driver's supply current by about 0.25 mA while its tails stay put. With the present bias it is
   4 mV and 0.15 mA at slow. The energy figure carries this, about 1 % of the driver's current, which
   is small against the energy row's margin (15.8 against 22 pJ/bit).

Predriver tail starved and too slow
   A 16 um input pair at 3 mA left its tail at 0.25 V, and at 4 mA the main predriver took 118 ps
   into the driver's gates. A 32 um pair with 48 and 12 tail units fixes both, at 5.4 mA against the
   4 mA budget (open, inside the energy limit).

Main and post predriver delays 10 ps apart
   The post buffer was faster, and its delay moved with the code. The 48:12 tail split leaves +3.0
   and -1.9 ps at codes 0 and 12.

Pad series rsil short of contacts at the kit's limit
   The model's jmax warning on padesd's series rsil is printed while the operating point is solved,
   beside vmax warnings on resistors across the lane, and it comes and goes with the corner. A lone
   10 um rsil carrying 0.36 A in an operating point prints nothing, so we checked the kit's own
   figures instead. The PCell data allow 2 mA/um in the body (20 mA) and 0.11 mA a contact, and a
   10 um head holds 29 contacts, so the contacts bind at 3.2 mA. No temperature is given with either
   figure. Replaying the sign-off lane's pad voltages into the clamps, MIM, channel and receiver gave
   3.9 to 4.1 mA peak, 2.4 to 2.6 mA RMS and under 0.06 mA average a pad over the check window at
   the four corners. The peak is the bit after a transition, with all 14 mA on one side, and at 0 dB
   with the data held the same 3.5 to 3.6 mA flows as DC. XRS is 16 um wide now (47 contacts, 5.2 mA
   a head, 1.4 ohm at typical instead of 2.3), and the pad MIM is 9.7 um so the pad stays at 200 fF
   (``python3 -m slotdriver.run benches/padesd_cap.spice --corner typ``: 201.1 fF before, 200.0
   after). At typical, ``signoff sim signoff/tx.toml rloss --corner typ`` moved min_db from 19.38 to
   19.20 dB, and the deemph bench gave max_db 6.73 dB and step_db 0.75 dB, both unchanged. The vmax
   warnings are the compact model's default bound, which the kit's model cards do not set, and were
   left as they are.

Segment instances with m lost two thirds of their tails
   The driver's 13 switched units became four segments of 1, 2, 4 and 6 units, one subcircuit
   instance each, to cut the CPU of every deck that holds the driver. Written as driver_unit with
   m=6, the segment drew 11.2 mA where 13.6 mA were due and de-emphasis read 2.34 dB at code 13.
   ngspice 45 replaces the m of the kit's devices, which are subcircuits themselves, by the
   instance's m instead of multiplying it, so a unit's tails (m=3) came out at 6 in the 6-unit
   segment and at 1 in the 1-unit one (``listing expand``). driver_unit now takes a parameter units
   that every device's m is multiplied by, and the old and new drivers give the same output to 1e-11 V
   at every code from 0 to 13 in an operating-point run.

De-emphasis read before the bias line settled
   The de-emphasis deck stepped the post code every 8 ns in one transient and measured 2.3 to 6.7 ns
   after each step. With segments the step from code 7 to 8 moves the tail gates of 11 units at once,
   NBIAS dipped by up to 27 mV and the deck read a 0.95 dB step. Even the old one-unit steps left
   NBIAS 1.9 mV low in the measured slot, so the old deck read 0.047 dB low at code 13 (6.731 against
   6.778 dB with 18 ns of settling, on the old driver). The deck now runs one short transient a code,
   each from that code's operating point, and gives 6.778 dB with either driver.

Logic and channel
-----------------

PRBS generator stayed unknown in its first testbench
   A variable set when it was declared gave Icarus no edge, and the clock did not run in reset. The
   testbench now raises RST after 100 ps and holds CK312, as the lane does.

Channel pulse check wrapped its tail
   A linear 50 MHz grid for the FFT of S21 left a -14 mV baseline because the skin branches' slow tail
   wrapped round the 20 ns window. The check uses a log sweep with the line delay taken off, put on a
   1 MHz grid.

Transient pulse 40 ps too wide
   The fall of the test pulse started after the rise ramp, so it was 440 ps wide at 50 %. The fall now
   starts one UI after the rise starts.

Channel 0.5 m long could not reach 14 dB
   Plausible FR4 figures give 14 dB at 1.25 GHz only for about 1 m of stripline, so the length is
   solved for the loss.

Lane
----

Eye sliced by its own sign read open with bit errors
   The first eye measurement sorted samples into ones and zeros by their sign, so a lane that lost
   56 bits at slow still read a 62 mV eye. The eye is now measured against the bits that were sent,
   after lining the received bits up with PRBS7, and a wrong bit closes it.

Lane transient limited to 2 ps steps
   The first lane deck asked for a 2 ps print step, which also capped ngspice's time step, and ran at
   40 ms a step. A 10 ps print step lets the step grow between edges and cuts the run by about four.

Icarus shim reports time reversal
   When ngspice rejects a step that the logic has already passed, the Icarus shim prints a time
   reversal error and goes on, so the logic takes its inputs a few ps late. The lane bench accepts it
   up to 20 ps, and fails above that.

Logic outputs wider than 32 bits hung the lane
   The first tx_logic wrapper handed all 36 of its outputs to d_cosim as one vector. The Icarus shim
   reads one 32-bit word a port, and its loop over the changed bits never ended, so ngspice ran at
   full CPU without getting past the first output event. The wrapper now has two output ports of 9
   and 27 bits, and a test holds every port to 32 bits.

Check window opened while the clock duty still settled
   The register writer put the trim code on the DCC lines at 29 to 33 ns, and the CK duty at the mux
   clock pins then rose for another 15 to 30 ns, so the lane's even/odd averaged the settling: 5.05
   ps at slow in the clean-clone run of 9bc9010 against 6.95 ps once settled. d_cosim also holds every
   logic output at 0 in the operating point, so the lane started with the driver disabled and code 0,
   and DRVEN's rise at 1 ns pulled NBIAS down by 100 mV. Now IREF is on in the operating point, the
   wrapper hands over each static line XORed with its reset level and the deck turns the lines that
   reset high back, so the operating point is the logic's reset state, and RST falls at 2 ns. The
   code reaches the lines at 18 to 20 ns, and the duty then follows the trim DAC's tail after its
   step from code 128 until about 58 ns at slow, so the window opens at 60 ns (transient to 112.4
   ns). Halves of a 256-bit window could not judge the settling, because PRBS7's 127-bit period puts
   every pattern at the other parity in the second half and the halves differ by 1 to 3 ps of
   even/odd with nothing moving. Each window was compared with the same window 254 bits later in runs
   to 261 ns, and from 60 ns every figure agrees within its resolution at every corner but the eye at
   fast, 1.3 % low for every start from 58 to 80 ns, which is therefore no settling term. In the
   clean-clone run of e97472b the lane reads 6.53 ps at slow, NBIAS drifts 0.4 mV there (2.3 mV
   before), and the lane costs about 18 % more CPU at typical. With IREF on, the operating point at
   fast needs source stepping after both gmin methods fail (about 15 CPU s more), and converges every
   time.

Model
-----

Far-end response still settling at the end of its run
   The one-bit response through the channel is 36 ns long, and at its end the step it sums to still
   lacks 23 mV of its 327 mV final level at typical, a tail of about 66 ns from the skin branches.
   Holding the last value would have dropped that area onto a single UI. Past the window the model
   now continues the step as one pole towards the level of the run of zeros before the bit, with the
   slope of the response's last point, and sums it over every past bit as a one-pole filter.

Far-end superposition too slow in Icarus
   Summing every bit's response at every sample through interpolating functions took 53 s of CPU for
   508 bits. The model now builds the response of one even and one odd bit on the sample grid once and
   adds them bit by bit, which takes about 14 s.

Driver pulse run at 2 ps steps
   The first pulse deck printed every 2 ps, which also capped ngspice's step, and cost 104 s of CPU
   at typical. A 10 ps print step costs 25 s and moves the far-end response by at most 0.43 mV.

Comparator decisions near the flip point not monotonic
   On a mismatch sample with about 12 mV of offset, inputs 0.1 mV apart near the flip gave decisions
   in no order over a band of about 0.5 mV, because each strobe's kickback leaves its mark on the next.
   The bisection reads the fourth strobe and ends inside that band, so the offset holds to about
   0.3 mV, a fifth of a trim step.

Final mux inputs moved during the select edge
   The lane's even/odd at the code found on the model read 18.6 ps at slow and 14.8 ps at cold
   against 0.5 and 7.6 ps predicted, because the main mux's inputs moved while its select pair was
   still switching, and the code-table bench holds E and O static. A lane run with static E and O at
   the slow code read -1.7 ps, by the lane's measure and the table's alike, so about 17 ps came from
   the moving data. Latch 3 opens on the rising edge of CK, so main B changed 62 ps after it at slow,
   just as the mux output crossed, while CK's 140 ps edge still had B's select device partly on. When
   the next bit repeated, B pulled the rising crossing 16 ps early (54 against 70 ps). Latch 1
   follows E, which arrives 455 to 557 ps after the rising edge at slow and cold, so main A moved in
   its idle half and the falling crossings were not pulled. At fast E arrives before the falling
   edge, and both inputs moved at clock-to-output. Every latch now takes its clock through 2.2 kohm
   of rppd, which puts its output 55 to 60 ps behind CK. A second path was left. Latch 3 holds main
   B while B is sent, O changes in that half, and the held output dips 50 mV. The 8 um data pairs
   left the mux tail in triode at 0.95 mA at slow, so the output followed the dip. The pairs are now
   16 um (1.13 mA, 0.68 V swing at slow). With ``python3 -m slotdriver.lane --corner X`` (schematic,
   model and lane) the lane now reads 2.4, 9.2, 5.6 and 4.6 ps at slow, cold, typical and fast
   against -1.2, 6.1, 2.3 and 3.4 ps predicted. A lane with static E and O at the same code reads
   -0.9 ps at slow and 3.5 ps at typical, so 2 to 3 ps of data dependence remains, just outside the
   3 ps the model should match (open, signoff/pending). Handoff setup at slow stayed at 285 ps and
   the energy at typical went from 15.71 to 15.82 pJ/bit. With clkmux drawn and extracted the
   sign-off run reads 2.2, 5.5, 8.6 and 3.6 ps at typical, slow, cold and fast against 1.6, -0.4,
   5.8 and 3.3 ps predicted, so the gap is 5.9 ps at slow and within 2.8 ps elsewhere (open).

Logic
-----

Time-out flagged a word clock before the code was parked
   The sequencer set DCC_FAIL on the edge that asked the search to park, so for one word clock STATUS
   read DCC_FAIL while DCC_CODE still held a trial code, and the model read that code. The search now
   parks on the edge that sets DCC_FAIL.

Spread limit set from the sensor's gain of one DAC
   The spread limit of 32 codes was set for a sensor that moves 1.4 mV a code at every corner. With
   the first cascoded DAC the sensor moved about 2 mV a code near the typical nulls and about 0.8 mV a
   code at fast, so 25 mV at typical and 10 mV at fast both put the chopped searches about 25 codes
   apart. A limit of 20 made every 25 mV case time out but ended the model at fast in DCC_FAIL for
   both signs of 10 mV, inside the comparator's 3 sigma. We kept the architecture's 32, because a part
   that fails calibration inside its offset budget is worse than a sensor fault that is not flagged.
   The steered DAC that followed gives about 1 mV a code near the typical null, so 25 mV now sets the
   searches about 50 codes apart and every 25 mV case times out with the limit of 32.

Code tables read during the bench's own start-up
   With the first typical tables of the steered DAC, 10 mV of offset at 58 % left the mean of the
   chopped codes 1.7 codes from the null, and the logic bench listed six misses. The table was not
   straight across the codes the offset spans, for two reasons. After the bench clock starts, the
   bias and the clock buffer's currents settle from the operating point with a time constant of
   about 4 ns, so the first slots of each code-stepping run read up to 4 ps of even/odd and 5 mV of
   sensor difference off (code 220 read -3.9, -2.3, -1.4, -0.8 ps in four slots). And each coarse
   code follows a 16-code step and reads about 5 ps towards the code before it. The model's runs now
   hold their first code six slots longer and drop those rows, and the coarse rows are moved onto the
   fine run at a code that both hold. The sensor's fitted gain went from 0.67 to 0.79 mV a ps and its
   zero from -2.6 to -1.3 mV, and every 10 mV case lands within one code of its null.

Chopped mean of a 25 mV offset 1.7 codes from the null
   A 25 mV offset at 58 % timed out as it must, but the code was parked 1.7 codes from the null, and
   the logic bench listed these two cases as misses. The two searches end about 20 codes either side
   of the null, where the typical code table's gain differed by about 20 % (1.45 ps a code below the
   null and 1.8 above), so their mean was off the null. The logic parks at that last mean by design,
   and the bench's check of the parked code against the null was kept. Straightening the DAC's
   binary cells (Clock path) moved the parked code to 1.2 codes from the null. The rest lies in the
   clock buffer: the 256-code transient at typical (``make trimfull CORNER=typ``, doc/trim.rst)
   shows the 58 % clock moving 24 to 26 ps over each 16 codes below its null and 27 ps over the 16
   above, a smooth bend that the 2 ns table reads right. The latch clock resistors and the wider mux
   data pairs (Model) changed the clock buffer's load, and on typical tables regenerated with them
   (``python3 -m slotdriver.model --corner typ --tables tests/cases``) the 25 mV cases park 0.45
   codes from the null and all 28 cases pass (``python3 -m slotdriver.logic``). The bend is still
   there, so these two cases keep little margin. The fine readings at the major carry from code 223
   to 224 also stand about 0.7 ps off a straight line, which moves the parked code by a few tenths.

Chopped mean 1.3 codes off across a wrong-way DAC step
   An earlier 42 % table stepped the wrong way by 0.3 ps between codes 64 and 65, where the magnitude
   goes from four thermometer units to three units and 15 LSB. With 10 mV of offset the two searches
   ended at 60 and 72, on either side of that step, so their mean was 66 against a null at 67.3. With
   a monotonic code law of even steps the mean lies within one code of the null by construction, and
   with the tables of the cascoded DAC every case lands within 0.9 code of its null.

A 25 % clock no longer put its null 20 codes past the rail
   The cascoded DAC moves the even/odd about 4.5 ps a code near code 0, so a 25 % clock's null lies
   only 8 codes below the rail. The logic bench now takes the highest clock from 25 % down, in 1 %
   steps, whose null lies at least 20 codes past a rail in its table (22 % with today's tables).

Search voted on codes at its own null
   With the comparator's noise drawn at every strobe (DR15), the last step and the check step of each
   search decided on codes within a code of that search's own null by a majority of three, so a
   single wrong majority rejected the attempt, and three attempts fitted before the time-out. Every
   decision now takes sequential votes (until one side leads by 5, at most 95), and each bracket is
   confirmed at c - 1 and c + 2, a whole code outside it. A Python walk-through of the search first
   showed that rejecting the attempt on a failed confirmation still lost about 0.7 % of runs at 2 mV
   and fast's 0.94 mV a code, because the successive approximation's last steps put the bracket a
   code off in about one search in ten. A failed confirmation now moves the bracket one code and
   confirms again, at most three times, and no run of the logic bench fails at 1 mV. By hand, the
   same bench's noisy conditions at 2 and 3 mV a strobe (no filter noise) also gave no false
   DCC_FAIL in 1000 runs at each of the three worst conditions, with up to 17 accepted codes more
   than 1.5 codes from the null at 3 mV (fast 58 %), and every must-fail run still failed.

Mean rounded half up left a code and a third at fast
   The mean of the two nulls, (c1 + c2 + 1)/2, lies halfway between two codes whenever c1 + c2 is
   even. Taking the upper code there put the fast corner's 42 % cases with 5 and 10 mV of offset 1.33
   codes from the null, over the bench's one code, because the chopped mean on that table's law
   already lies 0.5 to 0.74 code above the null (1.69 ps a code below the null and 1.3 above). Over
   the six tables the upper code gave a mean error of +0.20 to +0.67 code and the lower one -0.36 to
   +0.23, with the worst case 0.72. Halfway means are taken down, and the comment says so.

Parked code of a must-fail offset over a code from the null at fast
   At 24.5 mV on the fast 58 % table the two searches end about 24 codes apart, where the law's bend
   puts their mean 0.93 code below the null, so the parked code fell 1.72 codes from the null with
   one sign of the offset. The parked code is the last mean by design. The bench now checks that it
   is exactly the rounded mean of the last attempt's two codes and that each of them lies within a
   code of its own search's null, which tests the logic and not the law's bend.

Search codes of an unfinished attempt read as the last attempt's
   The model's top took each search's code as it ended, so when the time-out fell inside a CHOP-high
   search it paired the new CHOP-low code with the old CHOP-high one, and the noisy must-fail runs
   read a parked code off the mean. The CHOP-low code is now held until its attempt's CHOP-high
   search ends.

Reset released inside the first CK312 edge
   The logic took RST as an asynchronous reset on every flop, on the view that the CMOS divider holds
   CK312 low while RST is asserted. Once routed, the reset tree takes about 0.7 ns at typical, while
   div2cmos gives CK312's first rise 0.2 to 0.65 ns after RST falls, by the CK625 phase
   (div_chain_tb with a release probe). Some flops could take that first edge and others not, and
   one released inside its recovery window could go either way. RST now sets resetsync's two flops
   only, and their output releases every other flop on the second CK312 rise, a path that the flow
   times as recovery and removal. Two stages keep WCLK's phase against CK312, and the model counts
   the same word clocks to DCC_DONE.

Reset removal at fast short after the logic doubled
   With the threshold search and tracking, tx_logic went from 122 to 265 flops, and the WCLK clock
   tree reached its leaves about 0.75 ns after CK312 at fast. The reset tree from resetsync, shared
   by the CK312 and the WCLK flops, arrived at about 0.6 ns, so the removal check against WCLK at
   the release edge failed by 38 ps at fast (and 23 ps at typical). The hold repair could not add
   delay there, since the same net must meet the CK312 flops' recovery at slow, and a hold margin of
   150 ps instead of 50 left it as it was. The WCLK flops now take their own reset, released one
   CK312 edge later. WCLK is still held then and first rises on the next edge, so every flop sees
   the same first edge and the model the same word clocks.

Tracking through mode changes
   The first tracking logic followed the null while nothing else was written, and a review of it
   found five sequences of register writes that broke it (DR34 to DR38), with a sixth from the spread
   check of the threshold search (DR40). The logic bench's mode-change cases, run on that RTL with
   today's model (hand run of the logic bench on the RTL of 70af547), showed each of them. Four hold
   cases also missed by the new least-gap check, and 25 of the 90 walk cases missed, all with a DCC
   override or a tracking load written before a threshold search had passed. The entries below give
   each with its cause and the fix in rtl/dcctrack.sv and rtl/sequencer.sv. On the mended RTL no
   mode-change case misses.

Tracking never came back after 1023 word clocks off
   With tracking off for 1100 word clocks while the null moved 5 codes, the code stayed at 49
   against a null of 54.89 at typical (42 against 47.06 at fast) for 20,000 word clocks, with no step
   and STATUS showing TRACKING. The interval counter stopped at 1023 while tracking was off, and the
   test ``elapsed + 1 >= interval`` wrapped to 0 in 10 bits, so an interval was never due again (DR34).
   The counter is now compared without the sum. It still stops at 1023, above any interval, so
   tracking asks again as soon as the code has settled.

DCC override judged by the threshold search and stepped on an unsettled filter
   The DCC override (at its reset code of 128) written one word clock after DCC_DONE left the
   threshold search judging the sensor at code 128. It took 50 votes there, failed its spread check,
   and DCC_FAIL stayed after the release. An override 50 codes above the null held for 300 word
   clocks and released drew a tracking vote 9 word clocks after the applied code came back, with the
   filter still far from settled (DR35). The override paused tracking's questions only, and the
   settle count restarted only at tracking's own steps. The applied code is now compared with its
   value a word clock before, and any change restarts the settle. The threshold search stops under
   the override and runs again from its start after the release, the DAC search is parked, and an
   override during the power-up settle count or search restarts calibration when released. The walk
   had shown the same in every state, with a vote 5 to 39 word clocks after the applied code changed
   and 20 votes under the override in the DAC search (50 in the threshold search).

Cleared threshold override judged with a trim no search had found
   With THRESHOLD_OVERRIDE 8 and its enable written during the settle count and +10 mV of offset,
   the threshold search was skipped, and clearing the enable 2000 word clocks after DCC_DONE put the
   reset trim of 16 in place. Tracking then judged the 10 mV offset as input and walked the code 6
   codes up at typical (to 56) and 7 at fast (DR36). Clearing the override before any threshold
   search has passed now restarts calibration, which ends with a threshold search.

Steps closer than an interval
   The interval restarted when a question started, so a slow question followed by a quick one put
   two steps 225 to 255 word clocks apart in four of the hold cases at 1 mV a strobe, against an
   interval of 256 (DR37). The interval now restarts at the end of each question, so steps are at
   least an interval and a question apart (270 word clocks at least in the hold cases).

DCC_FAIL without the park when tracking was switched off on the deciding edge
   A comparator stuck high walked the code to the reach, and tracking was switched off on the edge
   before the vote that would step past it decided. The reach check raised DCC_FAIL, which did not
   look at TRACK_ENABLE, while the state machine, which did, went back to waiting and left the code
   at the reach. DCC_FAIL then stood for 1013 word clocks with the code 27 codes from the accepted
   one (DR38). The reach check and the park now come from one signal, gated as the state machine is,
   so DCC_FAIL and the park always share an edge, and the vote on that edge is simply dropped.

Tracking load judged with the reset trim, and no threshold search after it
   A tracking load went straight to tracking with the trim as it stood. Loaded during the settle
   count at the null's code with +10 mV of offset, tracking used the reset trim of 16 and walked 6
   codes off at typical and 7 at fast. Loaded three codes off, it walked back with the same trim
   instead of running a threshold search (DR40). A load now sets the loaded code as the accepted one
   and lets the filter settle. A trim found before is kept. With none, the threshold search runs
   there, and three codes off its spread check fails (the two chop states differ by twice the
   sensor's input, 7.3 steps at typical), which ends in DCC_FAIL with the code parked at the loaded
   code. The unit test of the tracking load expected TRACKING at once after a load with no trim and
   now expects it after the threshold search.

WCLK's 1x source inverter took the slow setup below zero
   With the mode-change logic, tx_logic grew to 277 flops and 3051 cells, and the flow put CK312 to
   WCLK at slow at 1.61 ns against 1.48 before, so the slow setup slack of DATA (launched by the core
   on WCLK, taken by the 16:8 stage one CK312 period later) fell from +0.075 to -0.012 ns. abc had
   mapped the /2 flop's output inverter, which drives both halves of the WCLK tree, as an
   sg13g2_inv_1 with 0.33 ns of delay at slow. The flow's pre-CTS hook now puts an sg13g2_inv_4 in
   its place before the tree is built: CK312 to WCLK at slow came to 1.31 ns and the slow setup
   slack to +0.199 ns (1.37 ns and +0.243 ns with the review's fixes that followed, 282 flops), and
   the clock-to-output table that the lane reads was made again (``make flow``).

Threshold override changed between the DAC search's two halves
   With the mode-change rules in, a review drove tx_logic with register writes at random word
   clocks. The threshold override, set during the settle count and cleared while the CHOP-high half
   of the DAC search ran, left the two halves judging with trims 8 and 16. Their codes (49 and 43 at
   typical with +10 mV) no longer cancelled the offset, DCC_DONE came at code 46 against a null of
   49.9, and the threshold search there failed its spread check (DCC_FAIL, 8.5 ps of even/odd).
   Setting the override during the CHOP-high half instead gave an accepted code 3 codes high, which
   tracking walked back. The tracker drove the threshold from the override in every state. It now
   holds the threshold at 16 until DCC_DONE, since the chopped mean cancels any fixed threshold, and
   a write that moves the threshold in force during a tracking question drops that question. The
   walk's cases now also check the accepted code, which missed by 3.11 and 1.11 codes on the RTL
   before this change.

Restart's settle count ended on the abandoned search's last edge
   A restart did not stop the running DAC search. Written 258 word clocks before DCC_DONE, the old
   search finished on the edge where the new settle count ended, so the sequencer took its stale
   pass as DCC_DONE while the search restarted from code 128. The tracker accepted 128, the threshold
   search failed there, and the code was parked 78 codes from the null. The earlier RTL had the same
   one-word-clock window. A restart now parks the search at once, and the walk has a case with the
   restart at that word clock.

Tracking holds the code up to a code and a half from the null (open)
   Tracking moves the code only when the sensor reads more than one threshold step of input. With a
   step of T mV, a threshold left e mV off the offset and g mV a code, a code up to (T + e)/g codes
   from the null never moves. The measured trims have T = 1.04 mV at fast and 1.32 mV at typical
   against about 1.2 mV a code, and e is at least the trim's rounding, so the band is 0.9 to 1.5
   codes before noise. In the first logic bench run on ideal tables (fd9758c, model) a tracking load
   three codes below the null at typical with +10 mV of offset stopped 1.45 codes from it, since the
   nearest threshold code left 0.43 mV, and at fast with no offset the threshold search ended one
   step low in 5 of 20 seeds of a hand run, when the CHOP-low bracket fell a code low and the half
   mean of the two codes was taken down. More votes in the threshold search (a lead of 15) still
   left 4 of 20. On the measured tables of the sign-off run of c7e1040 three cases miss, at 1.06 to
   1.11 codes: the fast hold at plus and minus 10 mV and the typical load at -10 mV. They stay in the
   bench as listed misses. The even/odd at those codes is under 6 ps, against evenodd_drift's 16 ps.
   Judging in both chop states would take the threshold's error e out of the band, and a finer trim
   step would narrow it, and neither has been tried.

Tracking load cases read a step low
   The model first printed the threshold register at the end of each run, and the tracking load
   cases all read one code below the trim that cancels the offset. Their 4096 word clocks are 16
   whole intervals, so the read fell in a judgement, when the applied threshold is a step off the
   trim. The track line now gives the trim itself.

Register assertion fired at every word clock in Icarus
   An assertion that the interval and threshold override registers were never unknown failed at every
   word clock in Icarus, though both read back their reset and written values. It was taken out, and
   the testbench checks both registers' values.

Clock table arrays passed to a task
   Icarus does not take unpacked arrays as task ports, so the model's loader for the second code
   table did not compile. The loader now writes into the module's own table arrays.

Logic bench's 42 % tables cut to the lane's codes
   The model part's 42 % table stops at code 128 since the lane's CPU was cut (every 16th code to
   112, then 128), and the logic bench's tables were made by the same call. The bench blends its
   42 % and 58 % tables into the 50 % law, which then stood flat above code 128, and with the new
   DAC every 50 % case at 5 or 10 mV of offset read 1.1 to 3.1 codes off the null (7 failures). The
   tables for the logic bench (``python3 -m slotdriver.model --tables``) take every 16th code at
   both duties again.

Spread limit sized on a truncated table
   Sized by its rule on those truncated tables, the spread limit came out at 27 codes: the flat 50 %
   law above code 128 gave 0.85 mV a code at fast and put the searches at 10 mV a side 23.4 codes
   apart. On the whole tables the same law gives 1.25 mV a code there and a spread of 16.0 codes, so
   the limit is 19 (23 with the old DAC, whose LSB was smaller). The must-fail offset that follows is
   18.5 mV, and the walk-away limit of tracking is 19 plus the sensor null's 8 codes of drift over
   temperature, 27.

Chopped mean across a table bend at fast
   With the 42 % tables remade, the fast case at +10 mV still read 1.05 codes above its null (code
   42 against 40.95). Its searches ended at codes 49 and 34, outside the fine run's few codes, where
   the table runs straight between coarse codes that the fine run had shifted by a constant. The
   law between codes 32 and 41 read 1.58 mV a code and between 41 and 46 1.13 mV, a bend that
   the circuit does not have, and the chopped mean followed it. The logic bench's tables now take
   every code within 13 of the null, where its searches and tracking land. The same case then ends
   at code 42 against a null of 42.06, and no noiseless case is more than a code off.

Duty-cycle mismatch bench
-------------------------

Trimmed code read the untrimmed law
   The first deck of the final transient raised IREF from zero, so the bias block took about 10 ns
   and the DAC's NLSB line over 30 ns to come up. At 8 ns, code 72 still read -132 ps where about
   -14 ps was due. Every transient of the bench now starts from the operating point with its code
   already applied.

Coarse code steps put the guessed nulls ten codes off
   With the first DAC, a step of 32 codes kicked NLSB by about 4 mV and the even/odd took several ns
   to settle, so the 2 ns slots of the coarse table read up to 10 ps short. The nulls guessed from it
   fell ten codes low, outside the fine table. The coarse steps are 16 codes now, and the DAC cells
   have since been cascoded and steered, which removes most of the kick.

A mismatch sample moved with any edit of a cell
   The kit draws each device's deviation in instance order, so a device added to dccdac gave seed 1
   other draws (untrimmed -146.2 ps in one run and -147.9 ps in the next). The split study writes
   the cells once and every run of it reads that copy.

Reversed DAC sign crashed the model bench
   The trim table places its fine codes at the null of an even/odd that falls with the code, and
   refuses a law that rises. With the DAC's sign steering reversed the model bench therefore stopped
   with an error, where calibration_time should read 4097. The model now places the fine codes
   wherever the even/odd changes sign, in either direction, so the search sees the reversed law,
   runs to a rail and times out.

Chopped codes too far apart at the fast corner
   At fast, 10 mV of comparator offset sets the two chopped searches 25 codes apart (11 and 36). With
   a spread limit of 20 the logic retried and ended in DCC_FAIL, and model.cal_cycles read 4097 for
   both signs. With the limit of 32 the same model run reaches DCC_DONE at code 24 in 1464 word
   clocks. The cost is on the logic bench (above).

Two of twenty mismatch samples failed calibration
   Seeds 4 and 11 of the dccmc bench have comparator offsets of +12.7 and -17.6 mV, and their chopped
   searches ended 25 and 35 codes apart. With the spread limit at 20 codes both timed out in DCC_FAIL
   on the model. With the limit back at 32 both calibrate (7.1 and 3.4 ps), since near their nulls
   the sensor moves more than 1 mV a code. The offset's sigma over the 20 seeds, 6.1 mV, is still
   nearly twice the 3.3 mV that the 10 mV (3 sigma) budget allows. The preamplifier brought it to
   1.12 mV (Comparator offset twice its budget, under Bias and duty sensor).

Closed loop far slower than estimated (open)
   The estimate of 80 CPU minutes a sample assumed a search cut to 16 word clocks a step, but with
   the logic's real SETTLE and STEP_WAIT a calibration is 10.5 us of simulated time, and ngspice cuts
   trtol from 7 to 1 in any deck with XSPICE devices. The deck therefore costs 4.6 CPU seconds a
   simulated ns, about 13 CPU hours a sample. Leaving out the driver and pads, which do not load the
   clock net, brings it to 3.3 s a ns (about 10 hours), while a 20 ps step with ``set xtrtol=7``
   would give 2.0 s a ns but is not among the lane's options and is not used.

Closed-loop deck drew another part for the same seed
   The kit draws a seed's mismatch in the order of the deck's instances, so a closed-loop deck laid
   out like the lane would have compared the loop with a short method run on other device values.
   The deck now places the trim bench's instances first and in its order, and the expanded netlists
   of both decks list the same 4254 device and model lines for seed 5. The comparator's offset bench
   still draws its own values, so the loop's comparator is another sample, whose offset the chopped
   search cancels to within a code.

Threshold sweep deck missed the bias block's LINEG pin
   The bias block gained its LINEG output for the DAC reference while the threshold sweep deck was
   written, and the deck kept the four-pin call, so ngspice stopped with too few parameters for
   subcircuit bias at every corner and seed. The deck's XBIAS line now takes lineg, as the
   comparator's offset deck does.

Threshold code for the closed loop cancelled another comparator
   The comparator's offset deck and the threshold sweep deck place dutysense straight after the bias
   block, so a seed gives them another sample of it than the closed-loop deck, where clkmux comes
   between. Tracking judges with CHOP low, so the difference stays in the loop. On seeds 5, 18 and 4
   the offset deck reads +2.49, +2.37 and -2.02 mV against +1.73, +0.79 and +1.49 mV for the loop's
   own comparator, and the threshold codes would have been 14, 14 and 18 instead of 15. The bench
   now runs both decks with a clkmux placed ahead of dutysense, whose draws then match the loop's.

Threshold table counted the preamplifier's offset twice
   A sample's threshold table holds the preamplifier's own offset at code 16 (+1.14 mV on seed 5),
   and the offset deck measures it as part of the comparator's offset, so the cancelling code taken
   on the raw table came out a trim step low. The closed loop takes the table relative to code 16.

Logic flow
----------

Placement aborted with both corners and the divided clock
   With CORNERS = slow fast, the 5 % cell derate and the divided WCLK in one session, the
   timing-driven global placement aborted OpenROAD in its rebuffering (an assertion in
   RequiredCmp::requiredsSave), with one thread or three. Any two of the three ran. The flow places
   with GPL_TIMING_DRIVEN = 0, and the repair after the clock tree runs clean with all three.

Clock-tree hooks lost their variables
   The flow sources PRE_CTS_TCL and POST_CTS_TCL inside a procedure, so a plain variable set in the
   first was gone in the second. The WCLK source cell is kept in a global, and released with
   unset_dont_touch, since set_dont_touch takes no false.

Logic power twenty times too high
   With the input activity set before the session's first timing update, report_power gave 60.8 mW
   for the logic at typical. Set after a timing report, the same activity gives 3.2 mW.

No clock period for synthesis
   The platform reads the clock period for abc only as a literal number after -period, so an SDC
   that computes it gave abc 0 ps. The flow sets ABC_CLOCK_PERIOD_IN_PS to 3200.

Flow stopped at once under make test
   Run by hand, bench flow routed the logic, but in the first clean-clone CI run it stopped within a
   second with no rule for the floorplan's SDC. make test starts the sign-off runs with -j2, and the
   flow's make inherited it through MAKEFLAGS. The stock flow's Makefile is not safe under -j from a
   clean start. The bench now starts the flow's make without the outer make's variables, and a unit
   test holds that.

Logic outputs twice as late as the lane assumed
   The lane's cosim delayed every logic output by an estimated 300 ps. The routed logic gives 605
   to 696 ps from the CK312 pin to SER at slow and 257 to 296 ps at fast, and 1.3 to 1.5 ns to WCLK
   at slow through the divider and its tree. The wrappers now take the flow's latest figures at the
   lane's corner (flow/clock_to_output.txt), which bench flow checks against each new run.

First PRBS bits after the lane's check window opened
   With the reset synchroniser (two CK312 cycles) and the routed clock-to-output (0.7 ns to SER at
   slow), the lane at slow received one wrong bit of 140, the fourth of the window, and its eye
   closed (-57.5 mV) against the bits sent. The register writer of the lane's wrapper enabled PRBS
   one word clock after the DCC override, so the first PRBS bits reached the far end about 1.6 ns
   after the window opened at 45 ns, and the bits before them were the zero word on DATA. The writer
   now sets CONTROL first and DCC_OVERRIDE after it, and the lane at slow gives 0 errors, 134.7 mV
   and 0.86 UI again (``python3 -m slotdriver.lane --corner slow``, clkmux extracted).

Slow setup missed after the post decode changed
   With the driver's segment enables in place of 13 thermometer lines, the flow's setup slack at slow
   went from 0.055 to -0.53 ns, on DATA into the 16:8 stage, with the same result on 2 and 3 threads.
   The /2 flop that makes WCLK also drove the 16 byte-select loads, so synthesis put two buffers and a
   fanout buffer ahead of the WCLK inverter, and WCLK reached the core 0.6 ns later. The 0.055 ns of
   the earlier run rested on abc's buffering of that net. The byte select now takes a copy of the
   flop, the flop drives the WCLK inverter alone, and the slack at slow is 0.28 ns.

Clock-to-output table stale after a parameter change
   The spread limit and the tracking reach were resized after the flow's clock-to-output table had
   been made for the tracking logic. The routed logic changed with them (WCLK 22 to 64 ps earlier,
   SER up to 22 ps later), and the flow bench refused the committed table in the clean-clone run of
   ac6dec9, which ended with that error alone. ``make flow`` made the table again, and the lane's
   bridge now takes those delays.

Drawn clkmux
------------

Gate poly filled the gaps between fingers
   The first poly tabs that joined a row's gates started at the active's edge, so they filled the
   source and drain gaps between the fingers (Gat.d, and Cnt.f against the strip contacts). Every tab
   now starts 0.1 um off the active, where the fingers' own poly ends still overlap it.

Substrate ties in pieces 0.16 um apart
   A row of 0.78 um ptap1 cells left their pSD 0.16 um apart (pSD.b, 0.31). Each tie row is one
   ptap1 as long as the row.

Gate bar vias against the source and drain strips
   A Via1 on a 0.16 um gate bar needs a 0.21 um Metal1 pad, which came within 0.13 to 0.175 um of the
   strips (M1.b). The gate contacts sit 0.25 um off the active now, and the gate bar's vias use pads
   0.21 um tall.

Metal notches where the mux halves meet
   With POST mirrored under MAIN, their VSS bands ended 0.2 um apart (M2.b), and the CKB tap's via pad
   came 0.17 um from the CK stub. The bands now run to the cell edge and merge, and the trunk taps
   are 0.3 um tall.

Trim DAC rows against their ties and gate pads
   The unit rows' gates sat 0.27 um from their tie's pSD (pSD.j, 0.3), small gate via pads were under
   the minimum Metal1 area (M1.d), and one cascode line's Via2 had no Metal3 above it. The tie gap is
   0.4 um, the pads 0.45 by 0.35 um, and the riser is drawn. XREF also sat 0.28 um from the PMOS well
   (NW.d) and moved.

Trim DAC's NCAS jog shorted to NBIAS
   LVS found 63 devices against 61: a Metal2 jog of NCAS touched the NBIAS stub at the reference, and
   the split unit row's right half took its strip nets one place off. The jog is 0.3 um lower and the
   split row's nets are checked for length.

Trim step over 5 ps at slow with the drawn block
   With the extracted clkmux the whole trim law at slow was about 28 % steeper (the trim nodes carry
   13 fF of wiring next to their 103 fF, and CK twice its estimated load), and the largest step near
   the rails read 5.13 ps against the 5 ps of trim_step. A 21 uA DAC reference (0.85 of the 25 uA
   before) brought it to 3.70 ps but left the 42 % null at fast 17 codes from the rail. The reference
   is 23 uA (XREF 0.92 um): 4.10 ps at slow, 25 codes from the rail at fast.

Tail-like DAC reference too close to its own ties and the VDD band
   The first drawing of the new reference failed DRC twice: the mirror's end source strips ran up
   past their dummies' gate ties 0.13 um away (M1.b), and LINEG's Metal3 riser by the DAC's left edge
   came 0.15 um from the DAC's VDD band (M3.b). The end strips carry VDD as the ties do, so each tie
   now runs on over its neighbour strip, and the riser moved 0.1 um out. LVS matched at once.

Logic bench cases a code off on the drawn block's tables
   The typical code tables remade on the extracted clkmux failed the logic bench twice. Each table
   code was read in the 2 ns slot right after its step and still showed part of that step: about
   5 ps after a 16-code step, less at code 128, whose cells carry no current, and none at the first
   code of a run. The law bent by 2.6 ps across code 128 and where the fine run began, so the two
   25 mV cases at 50 % parked 1.4 to 2 codes from the null, and after the first fix the 10 mV cases
   at 58 % ended 1.07 codes off. Every table code is now held two slots and read in the second (at
   10 ps steps, which shift the whole table by about 0.3 ps). All 28 cases pass, none further than
   0.62 codes from the null.

Trim nodes 1.6 fF apart in the first drawing
   DACN's bus ran 0.35 um beside a VSS band and its channel line beside the bias line, which left it
   1.6 fF above DACP. The bus is 0.7 um off the band, and both lines run between VSS shields at the
   same length, which leaves 0.5 fF.

Extracted lane twice as slow
   Magic writes one line for every finger (615 for 110 devices), and the trim bench's coarse run took
   152 CPU seconds on it against 67 on the schematic, which would have taken CI past 30 minutes. Both
   configurations take the extraction with the fingers folded into m (slotdriver.pex,
   doc/layout.rst), which runs in 57 seconds.

First folded netlist 20 ps off
   The first folding dropped Magic's pre_layout=0, so the kit's models added their own estimated
   overlap capacitance on top of the extracted wiring, and the trim law moved by 20 ps. The folded
   lines keep every parameter that Magic wrote, and agree within 1.2 ps.

Open rows and their attempts
----------------------------

Each figure still in signoff/pending is listed here with every attempt made on it, the figure each
attempt gave, and why what is left stays open.

CK edge over its 80 ps budget (ck-edge)
   In the clean-clone sign-off run of 569e52b CK takes 159 to 180 ps at the mux clock pins of the
   lane (20-80 % of CK minus CKB, slower edge, clkmux extracted), against the 80 ps of the architecture's clkbuf row. The trim
   bench held at the lane's code shows the same figure in about 1.5 CPU minutes a run (177 ps at slow
   and 166 ps at typical with clkmux extracted), so the third attempt was measured there.

   1. A cross-coupled load and wider pairs left the edge where it was.
   2. A faster output stage behind a stronger limiter took the clkmux bench at typical (schematic)
      from 137 to 114 ps with 150 ohm at 4.2 mA, a 48 um pair and a 1.2 mA limiter, and to 106 ps
      with 120 ohm at 5.4 mA and a 1.8 mA limiter, for 3.3 mA more.
   3. A second limiter between the limiter and the output stage (rppd loads of 2u/3.3u, a 32 um pair
      and 12 tail units, 1.2 mA), added to the extracted netlist without wiring, gives 138 ps at slow
      and 128 ps at typical for 1.6 and 1.3 mA more. A 16 um pair gave 144 ps at slow, and 1.6 mA into
      2u/2.4u loads gave 147 ps. The stage also moves the sensor's null about 8 ps away from the true
      null (8.6 ps at slow and 10.7 ps at typical, against 0.2 and 2.9 ps without it), because CKB now
      rises in 157 ps and falls in 110 ps at slow, and it moves the even/odd at a fixed code by -10 ps
      at slow and -9 ps at typical.

   Analysis puts 80 ps out of reach within the clkbuf's 4.2 mA, because a gain stage takes only
   about a fifth off the edge while the first stage's 172 ps ramp, which the trim needs, spans most
   of its input range, and the output stage into the lane's clock load has a floor of its own (with
   two added stages its gates switch in 79 ps and CK still takes 128 ps at slow, and with attempt
   2's 120 ohm, 5.4 mA output stage as well, 8.8 mA in all, CK takes 98 ps).

Model's even/odd 6 ps from the lane at slow (evenodd-model-gap)
   In the sign-off run with the logic's earlier 300 ps delay the lane read 5.5 ps of even/odd at
   slow (clkmux extracted, code 63) where the model's code table predicts -0.5 ps, 6.0 ps apart
   against the 3 ps aimed at (DR10), and 0.5, 2.8 and 0.04 ps apart at typical, cold and fast. With
   the routed logic's delays the lane reads 5.4, 2.1, 9.3 and 3.5 ps, so the gap is 5.9 ps at slow,
   3.5 ps at cold, and 0.4 and 0.05 ps at typical and fast. With the lane's settled start and its
   window at 60 ns (clean-clone run of e97472b) the lane reads 6.5, 2.6, 10.1 and 4.0 ps and the gap
   is 7.0 ps at slow, 4.3 ps at cold, 0.9 ps at typical and 0.7 ps at fast.

   1. The code table was taken on the trim bench with the lane's own 42 % clock, bias block and
      loads. At the code found on the model the lane read 18.6 ps at slow and 14.8 ps at cold,
      against 0.5 and 7.6 ps predicted.
   2. Every latch takes its clock through 2.2 kohm and the final muxes' data pairs are 16 um, so
      the mux inputs move after the select pair has handed over. The lane then read 2.4 ps at slow
      against -1.2 ps predicted on the schematic (3.6 ps apart), and 5.5 against -0.5 ps with
      clkmux extracted (6.0 ps apart).
   3. The pattern term was measured on a hand deck of the lane's blocks with clkmux extracted, the
      receiver's 100 ohm and 200 fF load in place of the channel, and SER from lane_logic in
      d_cosim. E and O come from the CMOS tree on its own clocks, 500 ps after CK rises at slow
      and 390 to 400 ps at typical. Over the lane's 45 to 101 ns window at the sign-off codes,
      PRBS7 and still data (E high, O low) read 5.6 and -0.5 ps at slow, 2.2 and 2.0 ps at
      typical, 8.9 and 6.5 ps at cold, and 3.5 and 4.7 ps at fast, so the pattern term is 6.1,
      0.2, 2.3 and -1.2 ps. The PRBS7 readings lie within 0.3 ps of the lane, and the still-data
      readings within 0.3 ps of the table's predictions at slow and typical, 0.7 ps at cold and
      1.3 ps at fast. A pattern correction of that size beside the code table puts the prediction
      0.1, 0.3, 0.5 and 1.3 ps from the lane at slow, typical, cold and fast. Each run of the deck
      takes 7 to 9 CPU minutes.

   Analysis shows the figure within reach: the whole gap is the pattern term that the still-input
   table leaves out, and a model that carries the measured term meets 3 ps at every corner. It is
   not built, because the model must take its parameters from runs at the same corner in the
   sign-off run, and two more runs of 7 to 9 CPU minutes at each corner of the lane bench would add
   about an hour of CPU to a sign-off run that has about 4 minutes of its 30 left on 8 cores
   (Continuous integration over 30 minutes, below).

NBIAS drift across the lane's window (nbias-drift)
   In the clean-clone sign-off run of 569e52b NBIAS moved 2.4 mV at slow between its 4 ns means at
   the two ends of the lane's 45 to 101 ns window, and 0.6 mV or less at the other corners. With the
   lane's settled start (Check window opened while the clock duty still settled, above) the trend is
   gone, and the clean-clone run of e97472b reads 0.5, 0.4, 0.9 and 0.6 mV at typical, slow, cold and
   fast over its 60 to 111 ns window, against the 0.3 mV aimed at.

   1. The diode-only bias, which slewed for 76 ns, became a three-unit line with a start-up boost.
      At slow the boost released 7 mV short and the line settled the rest with a 12 ns time
      constant, so the lane's NBIAS rose 8 mV from before the window to 85 ns.
   2. The boost's sense copies two line units against 7/8 of their share, and the line has twelve
      units (1.2 mA) in place of three (six had left 2.5 mV at 45 ns). benches/bias_tb.spice then
      settled within 1 mV by 36 ns at slow, and the lane's NBIAS wandered by about 1 mV with the
      data and no trend. With the low-voltage cascode reference that followed, the sign-off run
      reads 2.5 mV.
   3. A start-up kick and a stronger line were tried on a hand deck of the lane's blocks (clkmux
      extracted, PRBS7 from lane_logic, no channel), which reads 1.1 mV at slow. That is a
      straight-line trend of 1.3 mV plus the data's wander, 1.1 mV rms in 2 ns means (0.3 mV rms
      with still data). Releasing the boost at 15/16 of the line's share carried NBIAS past its
      value and gave -1.0 mV. Eighteen line units gave 0.9 mV, and twenty-four (2.4 mA, 384 PMOS
      fingers) gave 0.05 mV with the wander unchanged at 1.0 mV rms. In the whole lane at slow, on
      one copy of the tree, twenty-four units give 1.3 mV where twelve give 3.1 mV (trend 0.6
      against 2.5 mV), for 1.15 mA more at slow and 1.2 mA more at typical. They keep NBIAS within
      5 uV of its value at every corner and move the lane's even/odd at slow from 5.4 to 4.5 ps at
      the same code, but bias_tb settles later at typical and fast (30 and 27 ns against 22 and 20
      ns).

   Analysis puts 0.3 mV out of reach for a stronger line or a longer start-up alone, because they
   remove only the trend, which the settled start has now removed, while the figure, a difference of two 4 ns means, also
   carries the wander that the data pattern puts on NBIAS through the tails (on the hand deck the
   driver's current follows it with a correlation of 0.9), which a line twice as strong cut only
   from 1.2 to 1.0 mV rms in the lane.

Trimmed even/odd over 8 ps on one sample (stretch row evenodd_trimmed_stretch, closed)
   The worst of the 20 samples of bench dccmc at typical is seed 4, over the stretch row's 8 ps
   (the binding row, 16 ps, is met). On the schematic the worst was 10.0 ps (seed 18).

   1. The drawn clkmux, with the stage-2 loads in a 2x2 cross and mirrored CK and CKB trunks,
      gave 9.8 ps (seed 4) in the sign-off run with clkmux extracted.
   2. The preamplified comparator (offset sigma 6.1 to 1.12 mV) and the search that votes
      sequentially and confirms outside its bracket gave 8.46 ps (seed 4), the only sample over.
      Read from the fine run's row at the found code, as dccmc does since the run of e97472b, seed 4
      gives 8.36 ps.
   3. Halfway means taken up instead of down. Seed 4's searches end at codes 38 and 42, so its mean
      is 40.5 and the logic applies 40, 1.01 codes below its sensor null of 41.01. Its own code
      table (``python3 -m slotdriver.dccmc --corner typ --seed 4 --extracted
      build/extracted/clkmux_folded.spice``, extracted) reads 8.59 ps at code 40 and 7.07 ps at 41, so
      taking the upper code meets 8 ps on this sample. It is not adopted, because the upper code puts
      the fast corner's 42 % cases at 5 and 10 mV 1.33 codes from their null on the logic bench
      (Mean rounded half up left a code and a third at fast, above).

   What is left is seed 4's sensor zero of -5.0 mV, 7.06 ps of even/odd at its sensor null. It comes
   from the mismatch of the mux select pairs and the stage-2 loads, which the sensor reads as duty
   and the loop cannot see (doc/dccmc.rst). Taking it below 8 ps on every sample needs larger select
   pairs and loads in the drawn block, or a sensor at the mux output, so the row stayed printed at
   8.36 ps.

   With the tail-like DAC reference and the comparator's threshold cells the decks hold more
   devices ahead of the muxes, so the kit draws other values for the same seeds, and the LSB is
   larger. In the clean-clone sign-off run of c7e1040 the worst of the 20 samples is 5.76 ps (sample
   2), so the stretch row is met. Nothing was done to the select pairs or the loads, so the sensor
   zero that the loop cannot see is still there and a draw like seed 4's earlier one would read
   over 7 ps again.

Closed duty loop on three samples two to three codes off (sweep-closedloop)
   The closed loop of DR8 must give each of three samples a code within one code of bench dccmc's.
   A calibration from reset is 10.5 us of simulated time, and at 3.4 CPU seconds a simulated ns
   (driver and pads left out, ngspice's trtol cut to 1 by the XSPICE devices) about 10 CPU hours a
   sample. The first runs from reset were stopped after 69 CPU minutes, before the first decision.

   The loop now starts in tracking three codes above dccmc's code, with the threshold trim set to
   cancel the loop's own comparator offset, and runs 450 word clocks (2.9 us). A 140 ns run of the
   deck without mismatch took 485 CPU seconds (3.5 s a ns), so a sample takes about 3 CPU hours. The
   three runs of seeds 5, 18 and 4 finished in 146 to 153 CPU minutes each and all three miss:
   seeds 5 and 4 never stepped and seed 18 stepped once, so they end 3, 2 and 3 codes above
   dccmc's code, where the comparator reads the null within a code. That points at a term of about
   3 mV that the short method's DC offset does not hold, such as the comparator's offset with the
   clock running and WCLK strobing, which has not been measured (doc/dccmc.rst, Results). This is
   the first attempt on the check in tracking.

Continuous integration over 30 minutes (closed)
   Clean-clone ``.ci/run`` took 47 minutes on this machine (8 cores at 2.0 GHz, 258 CPU minutes),
   where the same benches once took 25 minutes on a faster machine, and its CPU was past what 2
   cores give in 110 minutes.

   1. The drawn block's extraction is simulated with each device's fingers folded into m (Extracted
      lane twice as slow, above), which made its benches 2.5 times faster.
   2. The logic bench runs its long noisy batches in Verilator, and each case once in Icarus.
   3. The unit tests run beside the sign-off runs instead of before them (their 3.5 minutes come off
      the wall time). The clean-clone run of 569e52b with it and the new flow bench (11 CPU minutes)
      took 42.4 minutes (242 CPU minutes), and the next one, of 1c5c8e7 with only a test and docs
      changed, 46.3 minutes (269 CPU minutes), so runs on this machine differ by 10 %.
   4. The tables' coarse codes cut where the search never reads them, the trim and dccmc fine steps
      at 10 ps, the lane's bits and the handoff's window (9bc9010): 34.3 minutes and 217 CPU minutes
      on this machine, and 124.7 minutes under ``taskset -c 0,1`` on another one, still past both.
   5. The model's figures printed by the lane bench in place of a second model bench at each
      corner, the lane's and the handoff's settled start (a shorter transient), the dccmc trimmed
      figure read from its fine run, dac-sign's reruns first among the faults and the flow on four
      threads (doc/runtime.rst, Cuts). The clean clone of e97472b took 25.8 minutes and 140.1 CPU
      minutes on 8 cores, 64.6 % of the CPU of 9bc9010 on the same machine with the same figures
      within the resolutions the cuts were held to, and the same code (9373a41) took 68.0 minutes
      under ``taskset -c 0,1``.

   Both budgets are met. The room left is about 4 minutes on 8 cores and 42 on 2; the tracking, the
   second-temperature tables, the pre-cursor tap and the 20 dB lane still have to fit in it
   (architecture, Verification: about 190 CPU minutes with them).
