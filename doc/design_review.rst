Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who worked concrete cases
through it, the verification plan was reviewed again after the first lane (DR11 to DR14), and the
calibration was reviewed on a noisy and offset comparator after clkmux was drawn (DR15 to DR21), and
the plan for duty tracking, the pre-cursor tap and the sign-off run's CPU was reviewed once every row
of the specification was met (DR22 to DR28), the sign-off run's structure was reviewed after its
first cuts (DR29 to DR33), duty tracking was reviewed as landed (DR34 to DR39), and the mode-change
rules and the plan beyond the specification were reviewed after that (DR40 to DR42). Each finding below is kept with its failing case, its severity, the fix that went into the plan or the
circuits, and the test or run that covers it. Figures are from the sign-off run with clkmux
extracted unless they say schematic or model.
A covering test that does not exist yet, or a figure still missed, also stands in the open-items
list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 28 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A comparator offset of +5 mV makes both chop states agree at the mean code, so a bracket
       check there retries until time-out on about 75 % of parts.
     - Breaks calibration
     - Each search is checked in its own chop state (rtl/dccsearch.sv), the two codes may differ by
       at most the spread limit (19 codes since the tail-like DAC reference), and nothing is checked at the mean.
     - Bench logic (``python3 -m slotdriver.logic``, row logic_bench): offsets of 0, 1.4, 5 and 10 mV
       of both signs at 42, 50 and 58 % on the typical and fast tables in tests/cases (made on the
       extracted clkmux) all reach DCC_DONE within one code of the null, in Icarus and in Verilator
       with the same codes (0.89 code at worst, typical 42 %). The must-fail offset (18.5 mV, DR21) ends
       in DCC_FAIL with the code parked at the mean of the last two codes. Fault chop-undo
       (tests/faults/chop_undo.patch) leaves the second search's decision as it is, and every case
       that must calibrate fails. Tests ``test_search_on_model_*``.
   * - DR2
     - A 42 % clock needed 56 of 64 codes a side, so a 15 mV offset or the fast corner put a chopped
       search on the rail.
     - Breaks the trim range
     - 8-bit offset-binary code, a sign-magnitude DAC of 127 steps a side, comparator offset under
       10 mV 3 sigma, and a range budget at the lowest-gain corner.
     - Bench trim prints null42_rail_codes and null58_rail_codes at all four corners (27.2 to 62.3
       codes, the least at fast; on the schematic 25.1 at fast with the sharpest 25 ps bench edge). The lane
       bench's model part runs the search on each corner's own table with 0 and plus and minus 10 mV of offset and
       reaches DCC_DONE in 1638 word clocks at every corner (row calibration_time).
   * - DR3
     - The DAC gain assumed a sinusoidal clock, so with sharp bench edges the reach was about half.
     - Breaks the trim range
     - The first clkbuf stage has a deliberate pole of about 100 ps and the DAC is sized from that
       stage's own slew.
     - Bench trim prints stage1_edge_ps beside the code law at every corner (134 to 172 ps).
       ``make trimedges`` reruns it with the sharpest (25 ps) and slowest (100 ps) bench edges at the
       four corners (doc/trim.rst, schematic, before the drawing): every trim row is met at both
       edges, the first stage's 20-80 % time moves by 9 ps at most and the nulls by 1.4 codes at most.
   * - DR4
     - A 0.55 V typical swing is 0.49 V at fast, below what a latch needs, and the cold slow corner was
       never simulated.
     - Costs headroom
     - 0.6 V swing at the best-case resistor corner, the locked cold corner, a 64 WCLK wait a step, and
       a bias block that copies at the tails' own Vds.
     - ``make headroom`` (doc/headroom.rst): every tail's current, Vds and Vdsat and every CML swing
       at all four corners. The lane runs with no bit error at fast and cold, and the crossed corners
       (doc/corners.rst) run every block's shortest bench.
   * - DR5
     - The sensor cannot see the select pair's own offset, 3.7 ps sigma with a small pair.
     - Costs the trimmed row
     - Select pairs sized for 2.5 mV sigma in circuits/mux2cml.spice.
     - Bench dccmc (row evenodd_trimmed): 20 samples at typical, trimmed 8.46 ps at worst, each with its
       own code, untrimmed 131 to 165 ps. ``make dccmc-split`` with mismatch in the select pairs only
       (1.4 ps sigma), the stage-2 loads only (1.0 ps) and everywhere (3.5 ps), doc/dccmc.rst.
   * - DR6
     - With the latches of the first plan, E and O were sampled on opposite clock phases and setup at
       slow was -98 ps.
     - Breaks the handoff at slow
     - Five latches, both CMOS-input latches transparent while CK is low (circuits/lane.spice).
     - Bench handoff (row handoff_setup, benches/handoff.spice) with both CMOS-input latches, the
       predriver as the muxes' load and the untrimmed 42 % clock at all four corners. The lane runs
       at slow with no bit error.
   * - DR7
     - A 1 % mismatch of the second clkbuf stage's loads reads as 2.7 ps of even/odd that the loop
       then builds in.
     - Costs the trimmed row
     - Second-stage loads of 56 um2 each, drawn as two 4 um halves each in a 2x2 cross
       (layout/clkmux.py, doc/layout.rst), with mirrored CK and CKB trunks between them.
     - ``python3 -m slotdriver.dccmc --corner typ --forced-load 1``: a +1 % stage-2 load moves the
       sensor zero by 0.9 mV and the trimmed even/odd by 1.0 ps (doc/dccmc.rst), and dccmc prints each
       sample's trimmed figure. Extracted, the two clock nets carry 29.9 and 30.0 fF of wiring, and
       bench dccmc runs on the extracted clkmux in the sign-off run.
   * - DR8
     - A mismatch run could not afford to take each sample's code through the sensor.
     - Verification gap
     - Short transients give each sample's sensor zero, comparator offset and code law, and the RTL
       search on the model finds the code.
     - Bench dccmc does this for 20 samples in 164 to 236 CPU seconds each on this machine. The
       closed loop (``make closedloop``, benches/closedloop.spice) runs tx_logic in d_cosim with the
       extracted clkmux and the transistor dutysense on seeds 5, 18 and 4, with the deck's instances
       in the trim bench's order so that both draw the same devices. A calibration from reset needs
       about 10 CPU hours a sample, so the loop starts in tracking three codes above dccmc's code
       (DR25) and runs 2.9 us, 146 to 153 CPU minutes a sample. The three runs end 3, 2 and 3 codes
       above dccmc's codes, so the check within one code misses on every sample, which points at a
       comparator offset with the clock running that the short method's DC offset does not hold
       (pending, sweep-closedloop; doc/dccmc.rst).
   * - DR9
     - The trim rows measured reach from the 50 % code, which says nothing about a 42 % clock.
     - Verification gap
     - The rows trim_range_42 and trim_range_58 hold the least even/odd over all codes with those
       clocks.
     - Bench trim at all four corners: residuals of 0.14 to 1.13 ps. The drawn block's own bench
       (signoff/clkmux.toml, row trim_range_42_drawn) gives 0.19 to 1.13 ps (0.09 to 0.73 on Magic's
       own netlist in an earlier run).
   * - DR10
     - A linear code law in the model left 7 to 18 ps of even/odd in the transistor lane.
     - Costs margin
     - The model's clock buffer is a code-to-even/odd table measured at each corner with the lane's
       own 42 % clock and loads.
     - Bench lane prints evenodd_ps beside evenodd_predicted_ps: 2.1 against 1.7 ps at typical, 5.4
       against -0.5 at slow, 9.3 against 5.8 at cold and 3.5 against 3.4 at fast. The moving mux
       inputs that left 18.6 ps at slow were moved clear of the select edge (latch clocks through
       2.2 kohm, 16 um mux data pairs), and the 5.9 ps left at slow and 3.5 ps at cold are data
       dependence that the table's still inputs do not show. A hand deck with the CMOS tree's real E
       and O timing measured that pattern term, and carried beside the table it would leave 1.3 ps
       or less at every corner, but it would cost over an hour of CPU a sign-off run (open,
       doc/failures.rst, Open rows and their attempts).
   * - DR11
     - Whole-code transient tables would take CI far past 30 minutes.
     - Breaks CI
     - Tables at every 16th code and around the null, step and monotonicity from a DC sweep of the
       DAC current scaled by the transient gain, and a CPU budget for each bench.
     - Every bench prints cpu_s, and doc/runtime.rst tables each bench's CPU at each corner in the
       clean-clone runs of 9bc9010 and e97472b. The run of e97472b took 25.8 minutes on this
       machine's 8 cores at 2.0 GHz (140.1 CPU minutes, both configurations and the faults
       included), and the same code took 68.0 minutes on 2 cores. ``make trimfull`` runs all 256
       codes at one corner (doc/trim.rst, 1391 CPU s, on the schematic).
   * - DR12
     - With retries up to 4096 word clocks, a search that times out printed 4096 and passed.
     - Breaks calibration_time
     - lane.cal_cycles counts word clocks from reset to DCC_DONE, and DCC_FAIL prints 4097.
     - Fault dac-sign (tests/faults/dac_sign.patch) reverses the DAC's sign steering in the schematic
       and the layout, the search runs to a rail and calibration_time reads 4097. The logic bench checks 4097 on its can't-succeed
       cases.
   * - DR13
     - The can't-succeed clock (35 %) was inside the trim range, so it calibrated.
     - Breaks logic_bench
     - The case puts the null at least 20 codes past a rail in the table the bench uses.
     - Bench logic picks the highest clock from 25 % down whose null lies 20 codes past a rail in
       its table, and checks DCC_FAIL with the code parked at the rail.
   * - DR14
     - Codes 0 and 1 set the same DAC current, so their difference read as a random reversal.
     - Breaks trim_monotonic
     - Code 0 decodes as code 1 in the logic, and step and reversals are taken over codes 1 to 255.
     - ``tests/test_logic.py::test_dcc_decoder_known_codes`` (codes 0, 1, 127, 128 and 255 through
       the RTL) and bench trim (0 reversals at all four corners).
   * - DR15
     - With 0.5 mV rms of comparator noise drawn at each strobe, about one run in six at a 50 % clock
       ended in DCC_FAIL, because the last step and the check step voted on codes within a code of
       the search's own null, and the mean was rounded half down while its comment said half up.
     - Breaks calibration
     - Every decision waits 64 word clocks, then votes until one side leads by 5 (at most 95 votes).
       Each bracket is confirmed one whole code outside it, at c - 1 and c + 2 inside codes 1 to 254,
       and a failed confirmation moves the bracket a code, at most three times. The mean of the two
       nulls is a whole code or lies halfway, which is taken down (doc/failures.rst, Logic). The model's
       comparator draws a seeded Gaussian at every strobe, and the filter's own noise is held by its
       slow pole (model/dcc_sensor.sv). The noise is estimated on the schematic at 0.10 mV rms a strobe
       at typical and 0.11 mV at slow, with 0.18 and 0.19 mV from the filter (doc/comparator.rst).
     - Bench logic: every condition runs again with 1 mV rms a strobe (twice the estimate, held at
       the 1 mV floor) and 0.39 mV from the filter, each run with its own seed; stuck-low and
       stuck-high comparators end in DCC_FAIL with the code parked at 128. Tests
       ``test_sensor_noise_matches_a_gaussian``, ``test_filter_noise_is_held_by_the_slow_pole``,
       ``test_stuck_comparator_fails_and_parks_at_the_middle``,
       ``test_search_confirms_one_code_outside_its_bracket``.
   * - DR16
     - The comparator's offset was 6.1 mV sigma over the 20 samples at typical, twice its 3.3 mV
       budget, and with -17.6 mV (seed 11) or +18 mV the fast corner's searches lay over 32 codes apart.
     - Breaks calibration at fast on about 1 % of parts
     - A resistively loaded preamplifier (gain 5.1 to 7.1, 26 to 35 uA) ahead of the StrongARM, with
       48 um2 input devices, behind the chop switches (circuits/dutysense.spice, doc/comparator.rst).
       By hand over seeds 1 to 20 the offset is 1.12 mV sigma at typical and 1.09 mV at fast. The
       spread limit is 19 codes, sized at fast from the larger of 10 mV and 4 sigma (rtl/dccsearch.sv).
     - Row comparator_offset_sigma (bench dccmc, 20 samples, at most 3.3 mV). The lane bench's model part runs 0 and
       plus and minus the larger of 10 mV and 4 sigma at every corner and prints each search's code and
       the spread. Bench logic runs the fast corner's tables too. ``make dccmc-fast`` reruns dccmc at
       fast on the three samples with the largest offsets (doc/dccmc.rst).
   * - DR17
     - More votes on a code at the bracket's end cannot help a null that sits on it: with 31 to 301
       votes there, 6 to 13 % of runs still failed at 1 mV.
     - Breaks the noisy row
     - Every judged code lies a whole code outside the bracket (DR15).
     - Bench logic's noisy runs.
   * - DR18
     - At twice a 1 mV estimate, a majority of three one code out failed 30 to 37 % of runs at fast
       42 %, and extra check steps left room for only two attempts.
     - Breaks the noisy row
     - Sequential votes on every decision (lead of 5, at most 95) and the bounded move of the
       bracket, which retries a confirmation instead of the whole attempt.
     - Bench logic: 1666 to 1688 word clocks on average and 1838 at worst over the noisy runs that
       must calibrate. A hand run of the same bench at 2 and 3 mV a strobe is recorded in
       doc/failures.rst (Logic). Row calibration_time (the lane bench's model part) at every corner.
   * - DR19
     - A pooled count of 400 runs over 42 conditions could not show a rate under 1 in 100, and seeds
       reused across conditions correlated the runs.
     - Verification gap
     - Every run has its own seed; fast 42 %, fast 58 % and typical 50 % with no added offset get 1000
       runs each and every other condition 40. The model runs many seeds in one Verilator process
       (about 10 ms a run), since Icarus takes 0.17 s a run.
     - Bench logic prints, for each condition, the runs, the false DCC_FAIL count, the rejected
       attempts, the upper end of the two-sided 95 % Clopper-Pearson interval of the false-fail rate
       (under 1 %, at most 3 of 1000, at the three worst; at most one false DCC_FAIL in a 40-run
       condition), and the accepted codes more than 1.5 codes from the null. Test
       ``test_upper_bound_known_answers``.
   * - DR20
     - At fast the 42 % clock, 3 sigma of the buffer's mismatch and 4 sigma of a 3.3 mV offset need
       about 138 codes against 127, because the trim gain doubles from cold to slow.
     - Breaks calibration on a fraction of a percent of parts at fast
     - No smaller step at slow. The cause of the gain's temperature dependence is recorded in
       doc/trim.rst (Gain against temperature): the DAC's reference copies NBIAS at another Vds than
       the tails, and its share of the tail current rises by 1.35 from cold to slow. With the
       tail-like reference the sum at fast is about 107 codes on bench trim (Duty trim code law,
       Results).
     - The lane bench's model part prints cal_cycles_shifted at every corner: the 42 % table shifted by plus and minus
       3 sigma of dccmc's untrimmed spread with plus and minus 4 sigma of offset. In the clean-clone
       sign-off run of c7e1040 every shifted run calibrates in 1638 word clocks at every corner, the
       lowest shifted null at code 25.0 (fast).
   * - DR21
     - A spread limit and a fixed 25 mV must-fail case coexist only while the offset sigma is under
       about 4.5 mV; at slow 25 mV spread the searches only 25 codes and calibrated.
     - Breaks calibration_time or logic_bench
     - The must-fail offset is derived from the spread limit: the least offset, on a 0.5 mV grid,
       whose spread exceeds the limit by 4 codes on every table the bench runs (18.5 mV today).
     - Bench logic prints must_fail_offset_mv and runs it of both signs at 42, 50 and 58 % on the
       typical and fast tables, noiseless and with noise. Test
       ``test_chopped_spread_and_must_fail_offset_known_answers``.
   * - DR22
     - The trim gain doubles from cold to slow, so the 42 % null moves from code 32.7 to 62.5 at the
       same process and supply, and a part calibrated cold and run hot sits about 85 ps of even/odd
       from its null.
     - Breaks the trimmed even/odd in operation
     - A DAC reference biased like a tail, a comparator threshold trim and background tracking that
       judges by moving the threshold, never the DAC.
     - The DAC reference is built as a bias unit on LINEG, with the LSB at about 2.9e-3 of the first
       stage's tail (Duty trim code law, Gain against temperature): between cold and slow the 42 %
       even/odd null now moves 4.8 codes, against 29.7, and the sensor null 7.7 codes. Row
       evenodd_drift (lane bench's model part at slow: its own 105 C and -40 C tables, a ramp from -40
       to 105 C and back over 100,000 word clocks each way with the logic bench's noise, offsets 0
       and +-10 mV) reads 6.29 ps with tracking, against 19.01 ps for the same ramp with tracking off,
       which the bench prints beside it. The logic bench's ramp case runs the same on the committed
       slow and cold tables (doc/design.rst, Tracking in the logic bench).
   * - DR23
     - 248 CPU minutes is over CI's 120 minutes on a machine with 2 cores, and the run took 42.5
       minutes on 8 against the 30 aimed at.
     - Fails a landing on a 2-core machine
     - Each bench cut where a run measured it, with every row kept within its resolution
       (doc/runtime.rst).
     - Clean-clone ``.ci/run`` timed on 8 cores and under ``taskset -c 0,1`` on 2, and the table of
       every bench's CPU at each corner beside the run before (doc/runtime.rst): 25.8 minutes on 8
       cores for e97472b and 68.0 on 2 for 9373a41 (the same code), within both budgets.
   * - DR24
     - Tracking that judges a code outside each chop state's bracket applies those codes to the DAC,
       which moves the clock by several steps while data flows (+9.8 ps at typical with +5 mV).
     - Breaks evenodd_drift
     - A threshold trim in the comparator's preamplifier; tracking moves the threshold a code's worth
       either side and the DAC by one step at a time.
     - The threshold trim (circuits/dutysense.spice, about 1.0 to 1.8 mV a step and +-15.6 mV at
       least, bench threshold with its own rows at every corner) and tracking (rtl/dcctrack.sv).
       Row evenodd_drift, and the logic bench's 21 tracking cases, each printing its largest DAC
       excursion (8 codes at most, in the ramp, where the null moves 7.7 codes). The lane's model
       part prints each ramp run's steps and excursion (track_steps_*, track_excursion_*).
   * - DR25
     - A restart from a stored code has no chopped bracket and stops the offset's width short of the
       null (seed 5 started at 43 stops at 41 against a null at 39.29).
     - Breaks a restart and the closed-loop check
     - A restart is always the full search; the closed loop starts in tracking with the threshold
       trim set through its register.
     - The logic bench's restart cases (a restart 2000 word clocks into tracking at typical and fast
       ends in a fresh DCC_DONE at the first search's code), its tracking-load cases, and the
       mode-change walk's restart in every state and at the DAC search's last edge, after which a
       restart parks the running search (Design failures). The closed
       loop in tracking on three samples is built and its runs were started (sweep-closedloop in
       signoff/pending, doc/dccmc.rst).
   * - DR26
     - The first CPU budget left under 0.5 CPU s a bit for the lane against 2.6 measured, counted a
       cut for xtrtol that measured under 10 %, and left out the 20 dB lane, the second-temperature
       tables, the tracking runs and the pre tap's devices.
     - Budget missed and rows blamed
     - The budget restated from the measured rates, a cut counted only once a run has measured it
       with its figures unchanged.
     - As DR23: doc/runtime.rst gives each cut with the run that measured it and the figures it
       touches beside today's.
   * - DR27
     - With the pre-cursor tap the main mux sends the odd bit while CK is high, so a bench that
       holds E high and O low reads the trim law the wrong way round (about 254 reversals).
     - Breaks the trim rows at every corner
     - Every even/odd is defined by clock phase (CK-high UI minus CK-low UI at the main mux output).
     - Not built yet. The trim, model, lane and dccmc benches against their figures before the
       change come with the pre-cursor tap (preshoot rows in signoff/pending).
   * - DR28
     - The 20 dB eye budget mixed worst-pattern and ideal-edge figures. With 60 ps edges the PRBS7
       eye through 20 dB is 43 mV and 0.59 UI with the post tap alone and 64 mV and 0.73 UI with both
       taps (pre 5, post 13), about 39 and 58 mV at slow.
     - Budget error
     - The 20 dB rows are 40 mV and 0.6 UI, and the width row is the one the post tap alone cannot
       meet.
     - Not built yet. Bench lane20 at slow (five 20 dB rows in signoff/pending).
   * - DR29
     - Bench model and the lane bench's first part ran the same code table, sensor and pulse decks at
       every corner, 23 CPU minutes each in the clean-clone run of 9bc9010.
     - A fifth of the budget spent twice
     - Bench model is gone. The lane bench prints the model's figures, and the rows calibration_time
       and horizontal_margin read lane.cal_cycles and lane.margin_ui.
     - Fault dac-sign fails calibration_time on the lane bench. Test
       ``test_model_figures_keep_names_of_their_own``. The runtime tables (doc/runtime.rst) show the
       cut.
   * - DR30
     - The budget left out the faults' reruns and the run on 2 cores, where dac-sign, listed third,
       reran the model part at four corners one after another after the rows.
     - Fails a landing on a 2-core machine
     - The budget counts the whole run. dac-sign stands first among the faults, and the driver's 13
       switched units are four segments of 1, 2, 4 and 6 units written with m.
     - Clean-clone ``.ci/run`` timed on 8 cores and under ``taskset -c 0,1``, with each bench's and
       each fault's CPU (doc/runtime.rst).
   * - DR31
     - signoff starts runs in the order of the locked rows, and the 20 dB rows closed the lock, so
       lane20 would start near minute 17 of an 8-core run.
     - Misses the 30-minute aim on 8 cores
     - The 20 dB rows stand right after the first lane's rows in the lock.
     - The 8-core run's wall time, once bench lane20 is built (its rows stand in signoff/pending as
       not built).
   * - DR32
     - When the search ends in DCC_FAIL there is no code for the transistor lane. A bench that then
       exits non-zero loses every figure it printed, so calibration_time errs and dac-sign counts as
       not caught.
     - Loses the model-row fault
     - On DCC_FAIL the lane bench prints the model's figures (cal_cycles 4097, the margin) and exits
       0 without a transistor lane. The drift at the parked code joins them with the tracking.
     - Test ``test_the_search_on_a_reversed_table_fails_and_the_bench_exits_0`` (the real search and
       far-end model on a reversed law at the slow supply). Fault dac-sign.
   * - DR33
     - Bench model printed eye_height_mv, eye_width_ui and evenodd_ps, the lane's transistor names.
       Printed by one bench, both would be judged, so the model's 0.84 UI would stand as the
       extracted eye width at slow.
     - A row reports the wrong view
     - The model part's figures print as model_eye_height_mv, model_eye_width_ui,
       evenodd_predicted_ps and model_code.
     - Tests ``test_figure_lines_refuse_a_name_printed_twice`` (the lane refuses to print a name
       twice) and ``test_model_part_names_differ_from_every_transistor_name``.
   * - DR34
     - The interval counter stopped at 1023 while tracking was off and its test ``elapsed + 1``
       wrapped to 0, so after about 1000 word clocks off tracking never asked again while STATUS
       showed TRACKING.
     - Tracking silently dead
     - The interval is tested without the wrapping sum, and tracking resumes once the code has settled
       and an interval has passed, however long it was off (rtl/dcctrack.sv).
     - The logic bench's mode-change case off-window at typical and fast (tracking off for 1100 word
       clocks while the null moves 5 codes): the code follows to within a code of the moved null.
       The walk's tracking-off writes in every state.
   * - DR35
     - The DCC override neither paused the threshold search nor restarted the settle: written a word
       clock after DCC_DONE it made the threshold search judge code 128 and fail, and released after
       300 word clocks it drew a vote 9 word clocks later.
     - A false DCC_FAIL or a wrong step
     - Every change of the applied code restarts the 64 word clock settle, nothing is judged while the
       override holds, the threshold search runs again after the release, and an override held across
       the power-up search restarts calibration when released (rtl/dcctrack.sv, rtl/sequencer.sv).
     - Mode-change cases override-after-done and override-window at typical and fast, and the walk's
       DCC override in every state. The model counts votes under the override and the least word
       clocks from a change of the applied code to a vote in every case (none, and 64 at least).
   * - DR36
     - Clearing the threshold override that was set during the settle count put the reset trim of 16
       in place, so with +10 mV of offset the code walked 6 to 7 codes.
     - Breaks evenodd_drift
     - A trim that no search found is never used to judge, and clearing the override before a
       threshold search has passed restarts calibration.
     - Mode-change case threshold-override-cleared at typical and fast: a second calibration, then
       tracking within a code of the null. An assertion in rtl/dcctrack.sv refuses a judgement with a
       trim that no search found. The walk sets and clears the threshold override in every state
       and checks the accepted code, since the DAC search now runs at the centre trim.
   * - DR37
     - The interval restarted when a question started, so two steps came 225 to 255 word clocks apart
       at 1 mV a strobe against an interval of 256.
     - Minor breach of the pacing
     - The interval restarts at the end of each question.
     - The hold cases print the least gap between steps (270 word clocks at least), and every
       mode-change case checks it against the interval in force.
   * - DR38
     - A reach step whose vote decided on the edge where CONTROL switched tracking off raised DCC_FAIL
       and left the code unparked.
     - A one-word-clock coincidence
     - The reach check and the park come from one signal, gated as the state machine is.
     - Mode-change case reach-on-disable at typical and fast (tracking off on the edge before the
       deciding vote, found by a first run of the same case): no word clock with DCC_FAIL and the code
       unparked, and DCC_FAIL parked once tracking is back on. An assertion holds the code parked
       whenever tracking has stopped.
   * - DR39
     - The closed loop on transistors settled 2 to 3 codes above dccmc's code on three samples, always
       on the same side.
     - The closed-loop check fails
     - The loop runs the logic's own threshold search at dccmc's code, and the sensor's zero with the
       clock running is measured and given to the model.
     - Not built yet. The tracking load that the loop needs is in place (a load with no trim found
       runs the threshold search at the loaded code, DR40). The sensor-zero deck and the reruns of
       ``make closedloop`` stand open (sweep-closedloop in signoff/pending).
   * - DR40
     - A threshold search three codes off the null fails its spread check of 6 trim steps, since the
       two chop states differ by twice the input (7.3 steps at typical), so a search after a load or
       after a walked code ends in DCC_FAIL exactly when the loop is right.
     - Breaks the closed-loop check and every tracking load
     - The threshold search judges only at the accepted code, the DAC search's or a loaded one when no
       trim has been found, a later load keeps the trim found, and clearing the threshold override
       before a threshold search has passed restarts calibration.
     - Mode-change cases load-trim-found (walks back with the trim kept), load-none-null (the search
       passes at the null's code and finds the trim that cancels the offset) and load-none-off
       (DCC_FAIL with the code parked) at typical and fast, and the walk's loads in every state. An
       assertion holds the threshold search at the accepted code.
   * - DR41
     - A Touchstone channel fitted on its differential S21 alone leaves the lane's floating far end
       with no DC level.
     - The feature's only use fails
     - Fit the single-ended 4-port, so each conductor keeps its DC path.
     - Not built yet, with the Touchstone reader (touchstone-channels in signoff/pending).
   * - DR42
     - The energy row at the lowest swing had no run at typical and left out the driver line's bias
       and the routed logic's power.
     - A row with no run
     - The SWING 0 lane runs at typical for the energy, NBIASD is counted and the logic's power is
       printed beside it.
     - Not built yet, with the swing modes (swing-modes in signoff/pending).
   * - Latch hand-over
     - With fast devices hot, latch 4 took the next bit at 12 of 24 edges.
     - Wrong post-cursor bits
     - Regenerative pairs 10 um, not 6.
     - Rows retime_wrong_holds and retime_wrong_holds_hot, fault weak-hold.
