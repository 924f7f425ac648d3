slotdriver datasheet
====================

slotdriver is a 2.5 Gb/s NRZ current-mode transmitter slice for the SerDes port of a network switch,
built from the SG13G2 1.2 V CMOS devices alone. A half-rate CML 2:1 mux selects on both phases of a
1.25 GHz clock, so no node toggles at 2.5 GHz, and feeds a segmented two-tap driver with rppd
back-termination. A chopped duty-cycle calibration trims the half-rate clock, so that its duty error
does not become an even/odd UI difference at the pad.

Every figure below names the run that made it and says whether it comes from the real-number model,
the schematic (with estimated wire loads), or the extracted layout of the drawn block (clkmux). The
other blocks are simulated as schematics. The channel is the project's own coupled RLGC model, and
no compliance with a standard is claimed.

Features
--------

- 2.5 Gb/s NRZ from a 16-bit word on a 156.25 MHz word clock that the slice divides from its own
  clock and hands to the core, so no clock domain is crossed.
- Half-rate CML final 2:1 muxes with no full-rate clock and no full-rate retimer.
- Two-tap current-mode driver: 48 units, post-cursor de-emphasis in 14 codes from 0 to 6.7 dB, each
  step under 1 dB, 50 ohm rppd back-termination.
- Duty-cycle calibration of the half-rate clock: an 8-bit offset-current DAC in the clock buffer, a
  two-pole RC sensor at the mux clock pins and a preamplified StrongARM comparator whose inputs the
  logic chops, and a noise-tolerant search that corrects a 42 % to 58 % incoming clock.
- Trimmed even/odd held over temperature: after calibration the logic trims the comparator's
  threshold and then tracks the duty in the background, one DAC step at a time. Calibrated at -40 C
  and taken to 105 C and back at the slow process and supply, the even/odd at the main mux output
  stays under 6.29 ps (row evenodd_drift, model, clean-clone sign-off run of c93e178), against 19.0
  ps with tracking off.
- Built-in PRBS7 source, bring-up sequencer with time-out and failure flag, 8-bit register port with
  16 addresses.
- 15.9 pJ/bit at typical (39.7 mW), block by block on transistors (clean-clone sign-off run of
  c93e178).

Block diagram
-------------

::

   DATA[15:0] -> [ser16to8 RTL] -SER[7:0]-> [mux2cmos x4] -> [mux2cmos x2] -E,O-> [latchcml x5] -> [mux2cml main] -> [predriver] -> [driver] -> [padesd] -> TXP/TXN
     WCLK <- /2 RTL <- CK312 <- [div2cmos] <- CK625 <- [cml2cmos] <- [div2cml] <-+        [mux2cml post] -> (post pair)  ^
                                                                              |                ^                       |
   CKP/CKN -> [clkbuf + dccdac] ----------------- CK (1.25 GHz) --------------+-> latches, both muxes            [bias] <- IREF
                    ^ DCC[7:0]                            CK at mux pins -> [dutysense] -> CMP -> logic (CHOP, search)

How the slice works is described in doc/design.rst, the block ports in doc/blocks.rst and the
drawn block in doc/layout.rst.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - CKP, CKN
     - input
     - 1.25 GHz differential half-rate clock, 50 ohm source, 42 % to 58 % duty corrected
   * - IREF
     - input
     - reference current into the bias block
   * - RST
     - input
     - asynchronous reset, active high; the CMOS divider holds CK312 low while it is asserted
   * - DATA[15:0]
     - input
     - data word, launched by the core on the rising edge of WCLK; bit 0 leaves first
   * - WCLK
     - output
     - 156.25 MHz word clock, CK312 divided by two in the logic
   * - ADDR[2:0], WDATA[7:0], WE
     - input
     - register port, sampled on the rising edge of WCLK
   * - RDATA[7:0]
     - output
     - register read data, follows ADDR without a clock
   * - TXP, TXN
     - output
     - differential pad with ESD, 200 fF a side, into a 100 ohm far-end receiver through the channel
   * - VDDBIAS, VDDCLK, VDDMUX, VDDSNS, VDDDIV, VDDC2C, VDDDVC, VDDTREE, VDDLAT, VDDPRE, VDDDRV, VDDPAD
     - supply
     - 1.2 V, one a block, so that each block's power is measured on its own
   * - VSS
     - supply
     - ground

Inside the slice, the logic and the analog blocks meet on SER[7:0] and CK312 (the 8:4 stage),
SIGN, DCCT[6:0] and DCCB[3:0] (the trim DAC), CHOP and CMP (the duty sensor), TSIGN and TMAG[3:0]
(the comparator's threshold trim, which the sensor's threshold DAC is to take), POSTS[3:0] (the post
tap's segment enables) and DRVEN (the driver).

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields (reset value)
   * - 0
     - CONTROL
     - bit 0 PRBS enable (0), bit 1 driver enable (1), bit 2 DCC override enable (0), bit 3 restart
       calibration (self-clearing, reads 0), bit 4 output polarity (0), bit 5 tracking enable (1),
       bit 6 threshold override enable (0), bit 7 tracking load (self-clearing, reads 0)
   * - 1
     - POST
     - post code 0 to 13 (12); larger values are held at 13
   * - 2
     - DCC_OVERRIDE
     - trim code applied while the override is enabled, and the code a tracking load takes (128)
   * - 3
     - STATUS
     - bit 0 READY, bit 1 DCC_DONE, bit 2 DCC_FAIL, bit 3 time-out, bit 4 tracking (read only)
   * - 4
     - DCC_CODE
     - trim code found by the calibration, as tracking has moved it since (read only)
   * - 5
     - TRACK_INTERVAL
     - tracking interval in units of 4 word clocks (64, so 256 word clocks); 0 reads back as 0 and
       acts as 1
   * - 6
     - TRACK_STEPS
     - tracking steps since DCC_DONE or the last tracking load, held at 255 (read only)
   * - 7
     - THRESHOLD
     - comparator threshold trim code applied now, 16 adds nothing and is used through the DAC
       search (read only)
   * - 8
     - THRESHOLD_OVERRIDE
     - threshold trim code used from DCC_DONE on while the threshold override is enabled, 5 bits
       (16). An override enabled when the threshold search would start skips it, and one set during
       the search ends it.

Writes to read-only addresses are ignored, and addresses 9 to 15 read 0.

After reset the sequencer waits 256 word clocks, then runs the chopped search. READY and DCC_DONE
rise together when it succeeds, and DCC_FAIL rises instead at 4096 word clocks from reset when it
cannot, with the code parked at the last mean. After DCC_DONE the logic holds the code, trims the
comparator's threshold with a chopped search of its own, and then tracks the duty in the background
while data flows, one code step at a time (How the slice works, Threshold trim and tracking). A failed
threshold search, or tracking that would take the code more than 27 codes from the code DCC_DONE
accepted, clears DCC_DONE, sets DCC_FAIL and parks the code at the accepted one on the same edge. A
restart is always the whole calibration from reset state. A tracking load takes DCC_OVERRIDE as the
applied and accepted code and sets DCC_DONE. It keeps a trim that a threshold search has found, and
with none it runs the threshold search at the loaded code, which fails its spread check more than
about a code from the null.

Registers may be written in any order and at any moment. Every change of the applied code, a DCC
override's start and end included, restarts a 64 word clock settle before the comparator is read
again, and nothing is judged while the DCC override is enabled. An override enabled during the settle
count or the search restarts calibration when it is released, so READY and DCC_DONE stay low until
the new search ends. A restart stops the running search at once. Tracking resumes at the next interval however long it was switched off or
overridden, and two steps are always more than an interval apart. Clearing the threshold override
before any threshold search has passed restarts calibration, because a trim that no search found is
never used to judge.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - typ
     - tt
     - 1.20
     - 25
     - typical
   * - slow
     - ss
     - 1.14
     - 105
     - worst case
   * - cold
     - ss
     - 1.14
     - -40
     - worst case
   * - fast
     - ff
     - 1.26
     - -40
     - best case

The supply range is 1.14 to 1.26 V and the temperature range -40 to 105 C. Each block's shortest
bench has also been run at the crossings of the ranges (doc/corners.rst). The logic is timed with
the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty and a 5 % derate.

Specification rows
------------------

Every row of the specification, with its limit, the figure at each corner at which it is judged,
the view it was simulated on, and the bench of the sign-off run (`signoff run signoff/tx.toml`)
that printed it. A row with several samples gives the worst of them. Stretch rows gate nothing and
are printed with their figures. The logic's rows are judged once, so their figures stand in the
typical column, and each row names the Liberty corner it was timed at. The figures still open,
with their reasons, are in signoff/pending.

.. rows begin

.. generated by python3 -m slotdriver.datasheet from the values of the clean-clone sign-off run of c93e178; not edited by hand

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Cold
     - Fast
     - From
     - Bench
   * - prbs_errors_typ: PRBS7 bit errors at the far-end pad, 42 % duty clock, trim code from the logic on the model (schematic, typical)
     - at most 0
     - 0
     -
     -
     -
     - schematic, clkmux extracted
     - lane
   * - prbs_bits_typ: PRBS7 bits compared after settling (schematic, typical)
     - at least 127
     - 128
     -
     -
     -
     - schematic, clkmux extracted
     - lane
   * - prbs_errors: PRBS7 bit errors at the far-end pad, 42 % duty clock, trim code from the logic on the model (schematic, extracted where drawn)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - schematic, clkmux extracted
     - lane
   * - prbs_bits: PRBS7 bits compared after settling (schematic, extracted where drawn)
     - at least 127
     - 128
     - 128
     - 128
     - 128
     - schematic, clkmux extracted
     - lane
   * - eye_height: far-end differential eye height (extracted layout where drawn, slow)
     - at least 60 mV
     -
     - 132.7
     -
     -
     - schematic, clkmux extracted
     - lane
   * - eye_width: far-end differential eye width (extracted layout where drawn, slow)
     - at least 0.55 UI
     -
     - 0.83
     -
     -
     - schematic, clkmux extracted
     - lane
   * - prbs_errors_20db: PRBS7 bit errors at the far-end pad through the 20 dB channel, taps chosen by the model, 42 % duty clock (schematic, extracted where drawn, slow)
     - at most 0
     -
     -
     -
     -
     - not measured, signoff/pending
     - lane20
   * - prbs_bits_20db: PRBS7 bits compared after settling through the 20 dB channel (schematic, extracted where drawn, slow)
     - at least 127
     -
     -
     -
     -
     - not measured, signoff/pending
     - lane20
   * - eye_height_20db: far-end differential eye height through the 20 dB channel, taps chosen by the model (extracted layout where drawn, slow)
     - at least 40 mV
     -
     -
     -
     -
     - not measured, signoff/pending
     - lane20
   * - eye_width_20db: far-end differential eye width through the 20 dB channel, taps chosen by the model (extracted layout where drawn, slow)
     - at least 0.6 UI
     -
     -
     -
     -
     - not measured, signoff/pending
     - lane20
   * - model_agreement_20db: far-end eye height of the model against the transistors through the 20 dB channel (model and extracted where drawn, slow)
     - at most 20 %
     -
     -
     -
     -
     - not measured, signoff/pending
     - lane20
   * - evenodd_trimmed: even/odd UI difference at the final mux output after trim, each sample with its own code (schematic, mismatch)
     - at most 16 ps
     - 4.991 (worst of 20)
     -
     -
     -
     - schematic, clkmux extracted
     - dccmc
   * - evenodd_untrimmed: even/odd UI difference at the final mux output before trim (schematic, mismatch)
     - printed (stretch)
     - 137.2 to 172.6 (20 samples)
     -
     -
     -
     - schematic, clkmux extracted
     - dccmc
   * - evenodd_trimmed_stretch: trimmed even/odd UI difference, stretch (schematic, mismatch)
     - at most 8 ps (stretch)
     - 4.991 (worst of 20)
     -
     -
     -
     - schematic, clkmux extracted
     - dccmc
   * - trim_range_42: least even/odd difference at the mux output over all trim codes, 42 % bench clock (128 ps to correct), within one step (schematic)
     - at most 5 ps
     - 0.432
     - 1.054
     - 0.52
     - 0.398
     - schematic, clkmux extracted
     - trim
   * - trim_range_58: least even/odd difference at the mux output over all trim codes, 58 % bench clock (128 ps to correct), within one step (schematic)
     - at most 5 ps
     - 0.171
     - 0.388
     - 0.43
     - 0.972
     - schematic, clkmux extracted
     - trim
   * - trim_step: largest even/odd change between adjacent trim codes (schematic)
     - at most 5 ps
     - 2.703
     - 3.493
     - 2.914
     - 2.276
     - schematic, clkmux extracted
     - trim
   * - trim_monotonic: adjacent trim codes whose even/odd change has the wrong sign (schematic)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - schematic, clkmux extracted
     - trim
   * - deemphasis_max: de-emphasis at the largest post-cursor code, near-end pad (schematic)
     - at least 6 dB
     - 6.778
     - 6.598
     - 6.685
     - 6.764
     - schematic
     - deemph
   * - deemphasis_step: largest de-emphasis step between adjacent codes, near-end pad (schematic)
     - at most 1 dB
     - 0.7539
     - 0.7538
     - 0.7566
     - 0.7522
     - schematic
     - deemph
   * - deemphasis_monotonic: adjacent post-cursor codes whose de-emphasis does not rise (schematic)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - schematic
     - deemph
   * - return_loss: least differential return loss up to 1.25 GHz, with pad and ESD (schematic)
     - at least 12 dB
     - 19.2
     - 18.16
     - 18.71
     - 19.03
     - schematic
     - rloss
   * - energy: energy per bit summed block by block, clock buffers included (schematic, typical)
     - at most 22 pJ/bit
     - 15.87
     -
     -
     -
     - schematic, clkmux extracted
     - lane
   * - handoff_setup: least setup margin of the two CML latches that take E and O from the CMOS mux tree, 42 % untrimmed clock (schematic)
     - at least 0 ps
     - 393.1
     - 285.8
     - 288.6
     - 466.8
     - schematic, clkmux extracted
     - handoff
   * - calibration_time: word clocks from reset to duty calibration done, logic on the model with a 42 % clock (model)
     - at most 4096 cycles
     - 1638
     - 1638
     - 1638
     - 1638
     - model, parameters from the schematic with clkmux extracted
     - lane
   * - model_agreement: far-end eye height of the model against the transistors (model and schematic)
     - at most 20 %
     - 4.213
     - 9.122
     - 1.399
     - 1.524
     - model against the schematic, clkmux extracted
     - lane
   * - horizontal_margin: horizontal eye margin at 1e-12 with 1.2 ps rms clock jitter, an estimate (model)
     - at least 0 UI (stretch)
     - 0.8119
     - 0.7917
     - 0.7992
     - 0.8143
     - model, parameters from the schematic with clkmux extracted
     - lane
   * - logic_bench: failed checks of the logic's self-checking bench around the model, calibration-failure case included (RTL)
     - at most 0
     - 0
     -
     -
     -
     - RTL on the model
     - logic
   * - logic_reset: outputs still unknown after reset in Icarus (RTL)
     - at most 0
     - 0
     -
     -
     -
     - RTL
     - reset
   * - logic_setup_slow: worst setup slack at the slow corner, 5 % derate (routed logic)
     - at least 0 ns
     - 0.243
     -
     -
     -
     - routed layout, the flow's extraction
     - flow
   * - logic_hold_slow: worst hold slack at the slow corner, 5 % derate (routed logic)
     - at least 0 ns
     - 0.1796
     -
     -
     -
     - routed layout, the flow's extraction
     - flow
   * - logic_setup_fast: worst setup slack at the fast corner, 5 % derate (routed logic)
     - at least 0 ns
     - 1.382
     -
     -
     -
     - routed layout, the flow's extraction
     - flow
   * - logic_hold_fast: worst hold slack at the fast corner, 5 % derate (routed logic)
     - at least 0 ns
     - 0.1335
     -
     -
     -
     - routed layout, the flow's extraction
     - flow
   * - logic_routing: violations left by the detailed router (routed logic)
     - at most 0
     - 0
     -
     -
     -
     - routed layout, the flow's extraction
     - flow
   * - evenodd_drift: largest even/odd at the main mux output at any word clock after calibration, while the die moves from -40 to 105 C and back, tracking on, comparator offsets 0 and plus and minus the larger of 10 mV and 4 sigma, slow process and supply (model)
     - at most 16 ps
     -
     - 6.293
     -
     -
     - model, parameters from the schematic with clkmux extracted
     - lane
   * - preshoot_max: pre-shoot at the largest pre-cursor code with the post-cursor at 0, near-end pad (schematic)
     - at least 3.5 dB
     -
     -
     -
     -
     - not measured, signoff/pending
     - deemph
   * - preshoot_step: largest pre-shoot step between adjacent pre-cursor codes, near-end pad (schematic)
     - at most 1 dB
     -
     -
     -
     -
     - not measured, signoff/pending
     - deemph
   * - preshoot_monotonic: adjacent pre-cursor codes whose pre-shoot does not rise (schematic)
     - at most 0
     -
     -
     -
     -
     - not measured, signoff/pending
     - deemph
   * - comparator_offset_sigma: offset sigma of the duty sensor's comparator over the mismatch samples at typical (schematic)
     - sigma at most 3.3 mV
     - 1.12 (sigma of 20 samples)
     -
     -
     -
     - schematic, clkmux extracted
     - dccmc
   * - threshold_range_low: comparator threshold at trim code 1, input difference at the preamplifier where its outputs balance, CHOP low (schematic)
     - at most -15 mV
     - -19.81
     - -27.53
     - -15.92
     - -15.57
     - threshold
     - threshold
   * - threshold_range_high: comparator threshold at trim code 31, input difference at the preamplifier where its outputs balance, CHOP low (schematic)
     - at least 15 mV
     - 19.81
     - 27.53
     - 15.92
     - 15.57
     - threshold
     - threshold
   * - threshold_dnl: largest difference of a threshold step from the mean step over codes 1 to 31, in mean steps (schematic)
     - at most 0.5 LSB
     - 0.01069
     - 0.01561
     - 0.00795
     - 0.005878
     - threshold
     - threshold
   * - threshold_monotonic: adjacent trim codes from 1 to 31 whose threshold does not rise (schematic)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - threshold
     - threshold
   * - dutysense_current: duty sensor supply current while strobed, the whole trim current on, the larger of codes 1 and 31 (schematic)
     - at most 100 uA
     - 59.1
     - 68.6
     - 56.4
     - 61.9
     - threshold
     - threshold
   * - retime_wrong_holds: bits held wrong by retiming latches 3, 4 and 5, 24 closing edges each with a new input bit at each, 50 % bench clock at the untrimmed code (schematic, clkmux extracted)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - retime
     - retime
   * - retime_wrong_holds_hot: as retime_wrong_holds, with fast devices and best-case passives at 105 C and both supplies (schematic, clkmux extracted)
     - at most 0
     -
     -
     -
     - 0 (worst of 2)
     - retime
     - retime

.. rows end

Further figures of the sign-off run
-----------------------------------

The benches of the same run print more than the rows judge. These figures gate nothing. The lane
uses the trim code that tx_logic's search finds on the model at the same corner, and the model's own
eye stands beside the transistors'. Every figure is from the clean-clone sign-off run of e97472b.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Cold
     - Fast
     - From
     - Bench
   * - far-end eye height of the model (mV)
     - 150
     - 145
     - 145
     - 151
     - model
     - lane
   * - far-end eye width of the model (UI)
     - 0.87
     - 0.84
     - 0.84
     - 0.86
     - model
     - lane
   * - trim code found on the model
     - 37
     - 63
     - 30
     - 26
     - model
     - lane
   * - spread of the two searches at plus and minus 10 mV of offset (codes, limit 23)
     - 15
     - 10
     - 16
     - 18
     - model
     - lane
   * - word clocks to DCC_DONE on the table shifted by plus and minus 3 sigma of untrimmed spread,
       with plus and minus 4 sigma of offset (DR20)
     - 1638
     - 1638
     - 1638
     - 1638
     - model
     - lane
   * - even/odd at the main mux output under PRBS7 (ps)
     - 2.6
     - 6.5
     - 10.1
     - 4.0
     - schematic, clkmux extracted
     - lane
   * - even/odd at the main mux output predicted by the model (ps)
     - 1.7
     - -0.5
     - 5.8
     - 3.3
     - model
     - lane
   * - CK 20-80 % at the mux clock pins, slower edge (ps)
     - 168
     - 179
     - 169
     - 159
     - schematic, clkmux extracted
     - lane
   * - CK duty at the mux clock pins (%)
     - 49.87
     - 49.62
     - 50.24
     - 50.07
     - schematic, clkmux extracted
     - lane
   * - NBIAS drift across the check window (mV)
     - 0.5
     - 0.4
     - 0.9
     - 0.6
     - schematic, clkmux extracted
     - lane
   * - highest clock frequency on any clock net (GHz)
     - 1.25
     - 1.25
     - 1.25
     - 1.25
     - schematic, clkmux extracted
     - lane

The lane starts with IREF on and the logic's reset levels on its lines, and its window opens at 60
ns, once the clock duty has followed the trim DAC's tail after the code's step from 128 (Benches,
doc/benches.rst). The prediction was aimed to lie within 3 ps of the lane (DR10). It does at typical
and fast (0.9 and 0.7 ps apart), but not at cold (4.3 ps) and slow (7.0 ps), because the code table
is measured with still mux inputs (doc/failures.rst, Model). The CK edge is over its 80 ps budget,
and the NBIAS drift, now without a trend, still carries the data pattern's wander, above the 0.3 mV
aimed at. All three are open items in signoff/pending (evenodd-model-gap, ck-edge and nbias-drift).
No clock net runs at 2.5 GHz.

Budget against measurement
--------------------------

The numpy budget (`make budget`, ideal edges, the channel's pulse response and its worst-case
pattern) set the numbers of the plan. Each line stands beside the figure that the same clean-clone
sign-off run (e97472b) measured. The power lines are read block by block, each from its own supply,
in the lane at typical with clkmux extracted.

.. list-table::
   :header-rows: 1

   * - Budget line
     - Budget
     - Measured
     - Run
     - Why they differ
   * - Far-end eye height, post code 12 (mV)
     - 105
     - 143.7 typical, 132.7 slow
     - sign-off run, bench lane, extracted clkmux
     - The budget sums every post-cursor of the channel's tail at once (worst-case pattern), which a
       PRBS7 window of the lane does not reach.
   * - Far-end eye width, post code 12 (UI)
     - 0.67
     - 0.86 typical, 0.84 slow
     - sign-off run, bench lane
     - As for the height.
   * - De-emphasis at post code 13 (dB)
     - 6.78
     - 6.78 typical, 6.60 slow, 6.68 cold, 6.76 fast
     - sign-off run, bench deemph, schematic
     - The ideal taps of the budget meet finite output resistance and tail compliance at the pad.
   * - Largest de-emphasis step (dB)
     - 0.76
     - 0.75 to 0.76
     - sign-off run, bench deemph
     - Within 0.01 dB.
   * - Driver, VDDDRV (mW)
     - 16.8
     - 17.07
     - sign-off run, bench lane at typical
     - The tails copy the bias line's unit at their own Vds, and the supply current also carries the
       channel's common-mode settling (doc/failures.rst, Output stage).
   * - Predriver, VDDPRE (mW)
     - 4.8
     - 6.48
     - the same
     - A 16 um pair at 3 to 4 mA starved its tail and took 118 ps into the driver's gates, so the
       pair is 32 um at 5.4 mA (doc/failures.rst, Output stage).
   * - Final muxes, VDDMUX (mW)
     - 2.9
     - 3.19
     - the same
     -
   * - Retiming latches, VDDLAT (mW)
     - 3.6
     - 3.43
     - the same
     -
   * - Clock buffer and trim DAC, VDDCLK (mW)
     - 5.0
     - 5.14
     - the same
     -
   * - div2cml, VDDDIV (mW)
     - 1.4
     - 1.42
     - the same
     -
   * - cml2cmos, VDDC2C (mW)
     - 0.6
     - 0.37
     - the same
     -
   * - CMOS divider and mux tree, VDDDVC and VDDTREE (mW)
     - 1.2
     - 0.29
     - the same
     - Static CMOS at 312.5 and 625 MHz draws less than the budget's activity assumed.
   * - Bias, VDDBIAS (mW)
     - 0.6
     - 2.03
     - the same
     - Twelve cascoded line units copy the reference, so that the tail gates settle before the check
       window.
   * - Duty sensor, VDDSNS (mW)
     -
     - 0.05
     - the same
     -
   * - Pads and ESD, VDDPAD (mW)
     -
     - 0.00
     - the same
     -
   * - Total (mW, pJ/bit)
     - 36.9, 14.8
     - 39.48, 15.79
     - the same
     - Limit 55 mW (22 pJ/bit). The logic is not in the sum (next section).
   * - Trim step (ps)
     - 2
     - 2.23 typical, 4.47 slow, 2.23 cold, 1.85 fast
     - sign-off run, bench trim, extracted clkmux
     - The first stage's pole and the DAC reference's Vds make the gain grow with temperature
       (doc/trim.rst); the budget took one gain.
   * - Codes for 42 % to 58 %, comparator offset and buffer error
     - 79 of 127
     - 42 % null 27 to 62 codes from the nearer rail
     - sign-off run, bench trim
     - The gain grows from cold to slow, so the 42 % clock takes fewest codes at slow.
   * - Handoff setup at typical, slow, fast (ps)
     - 540, 350, 615
     - 393, 286, 467
     - sign-off run, bench handoff
     - The CMOS tree's clock to output is longer than planned, and the CK edges are slower than the
       80 ps budget (signoff/pending, ck-edge).
   * - Calibration (word clocks)
     - about 1400
     - 1638 at every corner
     - sign-off run, the lane bench's model part
     - Sequential votes and the two confirmations of each bracket add decisions to the 8-step
       searches.
   * - CK 20-80 % edge at the mux clock pins (ps)
     - 80
     - 159 to 179 (slower edge)
     - sign-off run, bench lane
     - Not met. A faster output stage and limiter reached 106 ps for 3.3 mA more (signoff/pending,
       ck-edge).

Logic power
-----------

The synthesised logic is not part of the lane's energy figure, which sums the analog blocks' supplies
on transistors. The flow's power report of the routed logic at typical stands beside it only to show
that it fits in the margin: together they would be 48.9 mW (19.6 pJ/bit) against 55 mW. The logic
has grown to 282 flops with the threshold search, tracking and its mode-change rules.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Lane, block by block at typical (mW)
     - 39.69
     - clean-clone sign-off run of c93e178, bench lane, transistors
   * - Routed logic at typical, flow power report (mW)
     - 9.29
     - clean-clone sign-off run of c93e178, bench flow, typical Liberty, every input toggling 0.1
       times a clock period
   * - Limit (mW)
     - 55
     - specification

Plots
-----

Each plot is a small PNG in doc/img, made by the command under it.

.. figure:: img/channel_loss.png

   Channel loss, 14.0 dB at 1.25 GHz including package (`make channel`, channel model).

.. figure:: img/eye_slow.png

   Far-end eye at slow with clkmux extracted (`make lane CORNER=slow`, transistors).

.. figure:: img/bathtub_typ.png

   Dual-Dirac bathtub of the model's far-end eye at typical, 1.2 ps rms random jitter (`make figures`,
   model, an estimate).

.. figure:: img/training_typ.png

   Duty calibration on the model at typical with +5 mV of comparator offset: trial code and the
   comparator's decision against word clocks (`make figures`, model).

.. figure:: img/deemph.png

   De-emphasis against post code at the four corners, beside the budget's ideal taps
   (`make deemph-plot`, schematic).

.. figure:: img/layout_clkmux.png

   The drawn clkmux: trim DAC, clock buffer and both final muxes (`make layout-png`).
