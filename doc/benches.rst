Benches
=======

Every bench circuit is a plain ngspice deck in benches/. A command bench is a Python module that
adds the corner, the stimulus and the measurements to its decks. Under sign-off it reads the
corner's models from ``$SIGNOFF_HEADER`` and the cells from ``$SIGNOFF_NETLIST``, prints its CPU time
(cpu_s), and exits non-zero on a missing file, an unknown corner or a failed simulation. A deck bench
is one deck whose ``.measure`` lines give the figures. Every bench biases its block from the slice's
bias block, with IREF 100 uA through 50 ohm, and loads it with its real next stage.

Benches of the sign-off run
---------------------------

These are the benches of ``signoff run signoff/tx.toml``. Bench trim also runs in
``signoff run signoff/clkmux.toml``, with clkmux alone from sign-off and its loads from circuits/
(``python3 -m slotdriver.trim --drawn``), for the 42 % residual alone. Each bench's CPU at each corner
is in doc/runtime.rst.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Bench
     - What it runs
     - Figures
   * - lane (command)
     - First the model part: the clkmux code table with the lane's own 42 % clock and loads (every
       16th code to 96, code 128 and the codes around the null, benches/clkmux_trim.spice), the
       sensor's gain, zero, comparator offset and poles (benches/sensor_offset.spice), and the
       driver's pulse through pads and channel (benches/pulse.spice), the last two beside the table.
       Then tx_logic's search on the real-number model with 0 and plus and minus the larger of 10 mV
       and 4 sigma of the comparator's offset, and on the table shifted by plus and minus 3 sigma of
       dccmc's untrimmed spread with plus and minus 4 sigma of offset, and the far-end eye of the
       model. At slow it also runs the same code table at -40 C (the deck's temperature changed, the
       same process and supply) and the threshold sweep beside the 105 C table, and then the
       temperature ramp: calibration at -40 C, to 105 C and back over 100,000 word clocks each way,
       tracking on and off, offsets 0 and plus and minus 10 mV, at the logic bench's noise, in
       Verilator. Then the whole transistor lane (benches/lane.spice) at the code found, with tx_logic in
       d_cosim, pads, channel and far-end receiver (100 ohm, 200 fF a side), started with IREF on and
       the logic's reset levels on its lines, 128 bits from 60 ns. When the search ends in DCC_FAIL
       the bench prints the model part's figures and stops there with exit 0.
     - Model part: cal_cycles (worst of the offset runs), model_code, low, high and spread of each
       run, cal_cycles_shifted, evenodd_predicted_ps, model_eye_height_mv, model_eye_width_ui,
       margin_ui with jitter_rms_ps, dcc_done, and at slow drift_evenodd_ps (largest even/odd after
       DCC_DONE through the ramp, tracking on), drift_evenodd_untracked_ps, each run's drift, steps,
       excursion and null distance, and null_code_cold. Transistor lane: bit_errors, bits_checked,
       eye_height_mv, eye_width_ui, energy_pj with each block's power, model_eye_error_pct,
       evenodd_ps, ck_duty_pct, nbias_drift_mv, clock frequencies. No name is printed twice, so no
       model figure stands in a transistor row.
   * - trim (command)
     - clkmux loaded as in the lane with 42 % and 58 % clocks: every 16th code, then one code at a
       time round each null, and a DC sweep of the DAC (benches/dccdac_sweep.spice). Described in
       doc/trim.rst.
     - residual42_ps, residual58_ps, step_ps, reversals, stage1_edge_ps, null42_rail_codes,
       null58_rail_codes
   * - deemph (deck)
     - Predriver, driver and pads, 100 ohm and 200 fF a side at the near-end pad, post codes 0 to 13,
       one short transient a code from its operating point.
     - max_db, step_db, reversals
   * - rloss (deck)
     - Differential return loss of driver, pads and ESD to 1.25 GHz at post code 12, in two data
       states.
     - min_db
   * - handoff (command)
     - Clock buffer at the untrimmed code with the 42 % clock, dividers, CMOS tree, both CMOS-input
       latches, and the predriver, driver and pads as the muxes' load (benches/handoff.spice), IREF
       on from the operating point and 10 clock periods from 16 ns.
     - setup_ps, hold_ps
   * - retime (command)
     - The whole slice (circuits/lane.spice, benches/retime.spice) with SER set so that E and O
       toggle every CK period, a 50 % bench clock at the untrimmed code, IREF on from the operating
       point and 24 closing edges of latches 3, 4 and 5 from 16 ns. A latch's bit is its input at
       the middle of its transparent phase and its held bit its output at the next opening edge.
       Hand runs take ``--duty`` and ``--code``. Also run with ``--vdd 1.14 --temp 105`` and
       ``--vdd 1.26 --temp 105`` at the fast corner (row retime_wrong_holds_hot).
     - wrong_holds (and for each latch latchN_wrong_holds, latchN_input_after_close_ps,
       latchN_held_v), holds_judged
   * - dccmc (command, 20 mismatch samples at typical)
     - Each sample's code table, sensor zero and comparator offset, and its code from tx_logic's
       search on the model, whose row in the fine table is the trimmed figure. Described in
       doc/dccmc.rst.
     - evenodd_trimmed_ps, evenodd_untrimmed_ps, code, low, high, spread, offset_mv (its sigma over
       the samples is row comparator_offset_sigma), zero_mv
   * - threshold (command)
     - dutysense and the bias block, a dc sweep of the input difference at each of the threshold
       trim's 32 codes (benches/threshold_sweep.spice), then four strobes at codes 1 and 31, as
       described in Duty sensor comparator, Threshold trim.
     - threshold_step_mv with its smallest and largest, threshold_dnl_lsb, threshold_low_mv and
       threshold_high_mv (codes 1 and 31), threshold_monotonic, threshold_zero_sign_uv, the pair's
       and the largest cell's margins, CMP at codes 1 and 31, dutysense_current_ua
   * - logic (command)
     - tx_logic around the model's clock buffer and sensor, on the typical and fast tables. Per
       corner, 21 cases must calibrate within one code of the null, 6 run at the must-fail offset,
       and one each has a clock past the rail, a stuck-low and a stuck-high comparator. Each case
       runs once without noise in Icarus and in Verilator. Then every case but the stuck ones runs
       with comparator noise in Verilator, 40 runs each and 1000 at fast 42 %, fast 58 % and typical
       50 %, each run with its own seed. Then 21 tracking cases on the 42 % tables and the measured
       threshold tables of tests/cases: the code held for 100,000 word clocks at the bench's noise
       at both corners and offsets of 0 and plus and minus 10 mV; a ramp between the slow tables
       (hot end) and the cold ones, 50,000 word clocks each way with calibration at the cold end, at
       the same offsets; a comparator stuck low and high from DCC_DONE, with the threshold search and
       with it skipped by the override; a restart during tracking; and a tracking load three codes
       off the null with the threshold override that cancels the offset. Then 123 mode-change cases
       of register writes at given word clocks (design.rst, Mode changes in the logic bench): the
       design review's sequences at both corners in Icarus and Verilator, the same at the bench's
       noise in Verilator, and a walk of nine writes
       through each of ten states of an undisturbed run at typical, with a restart timed to the DAC
       search's end, in Verilator. The cases without
       noise run in Icarus and in Verilator, which must agree. A missed tracking or mode-change case
       is listed on stderr and in tracking_misses or mode_misses, and does not count in failures.
     - failures (of 116 cases), cases, noise_mv, slow_noise_mv, spread_limit, must_fail_offset_mv,
       worst_false_fail_bound_pct, far_codes, tracking_cases, tracking_misses,
       tracking_excursion_max (largest excursion of the hold and ramp cases), tracking_least_gap
       (least word clocks between two steps of the hold cases), mode_cases, mode_misses, a line for
       each noisy condition, one for each tracking case with its largest DAC excursion and least gap,
       and one for each mode-change case with its votes under the override, least settle before a
       vote, word clocks unparked, DCC_DONE rises and end state
   * - reset (command)
     - tx_logic in Icarus from power-up with every flop unknown.
     - unknown_outputs (of 160 output bits: RDATA at 16 addresses and every control line)
   * - flow (command)
     - tx_logic through the stock OpenROAD flow, then one timing session for each of the slow, fast
       and typical Liberty on the routed layout and its extraction. The clock-to-output is compared
       with flow/clock_to_output.txt (flow/README.md).
     - setup and hold slack at each, route_violations, power_typ_mw, cells, flops, core_area_um2,
       CK312 to SER and to WCLK, earliest and latest

One bench of the sign-off run can be run by itself with ``signoff sim signoff/tx.toml BENCH --corner
typ,slow,cold,fast``.

Other decks
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Deck
     - What it runs
     - Figures
   * - benches/channel_loss.spice
     - .ac of the channel with 100 ohm terminations
     - loss_db at 1.25 GHz
   * - benches/sensor_offset.spice, dutysense_tb.spice, comparator_noise.spice
     - the duty sensor's offset, decisions and noise (doc/comparator.rst)
     - offset, poles, delay, noise
   * - benches/headroom.spice
     - every tail and CML swing of the lane at its operating point (doc/headroom.rst)
     - currents, Vds, swings
   * - benches/dccdac_op.spice
     - the trim DAC at code 128, biased from the bias block into the clock buffer's first stage
       (Duty trim code law, Gain against temperature)
     - the reference's and the PMOS mirror's current and Vds beside a bias line unit's
   * - unit decks (latch_tb, mux2cmos_tb, div_chain_tb, driver_tb and others)
     - each block with its next stage as load
     - swings, currents, delays

Running a deck by hand
----------------------

``python3 -m slotdriver.run DECK --corner C`` runs any deck of benches/ at one of the corners typ,
slow, cold and fast. It puts the corner's model header, the leaf cells of circuits/ and the channel
after the deck's title line, runs ngspice in build/run/DECK-CORNER (or ``--out``), prints the log
and the CPU time. For example:

.. code-block:: sh

   python3 -m slotdriver.run benches/clkmux_trim.spice --corner typ
   python3 -m slotdriver.run benches/latch_tb.spice --corner cold --res bcs --cap bcs

``--seed N`` loads the kit's mismatch sections with that seed, and ``--process``, ``--vdd``,
``--temp``, ``--res`` and ``--cap`` give the crossed corners of doc/corners.rst. In a deck that holds the logic in d_cosim,
``--code`` sets the DCC override code that tx_logic writes after reset and ``--settle`` its settle
count. Run by hand, every deck simulates the schematic of clkmux. The sign-off benches take its
extraction instead.

Bench clock and the logic in the lane
-------------------------------------

The bench clock is 1.25 GHz at 42 % duty with 50 ps edges, through 50 ohm. In the lane, tx_logic runs
in ngspice's d_cosim with Icarus inside a simulation-only wrapper (benches/tx_cosim.sv). CK312, RST
and CMP enter through adc_bridges. SER, WCLK, SIGN, DCCT, DCCB, CHOP, POSTS and DRVEN leave through
dac_bridges with 80 ps edges, after the routed logic's clock-to-output at the lane's corner
(flow/README.md).

A register writer stands for the switch. After reset it writes CONTROL with PRBS, the driver and the
override enabled, so that PRBS data leaves as early as it can, and then DCC_OVERRIDE with the code
found on the model. The lane prints when the DCC lines reach the code (dcc_settled_ns), which must be
before the check window opens. tx_logic keeps its settle count of 256 word clocks (no shortened count
is used), so its own search does not start within the lane's 112.4 ns. The window holds 128 bits,
every PRBS7 pattern once, and the deck runs with `set xtrtol=7`, since ngspice otherwise puts trtol
at 1 in a deck with XSPICE devices.

The lane starts settled. IREF is on in the operating point, and d_cosim, which holds every output at
0 there, hands over each static line XORed with its reset level, while d_inverter gates in the deck
turn the lines that reset high back (SIGN, POSTS1 to POSTS3 for post code 12, DRVEN). So the
operating point has the logic's reset state, with the driver's tails on, as the chip has while RST
is held. RST falls at 2 ns and the code reaches the DCC lines at 18 to 20 ns. The clock duty then
follows the trim DAC's tail after its step from code 128 for about 40 ns at slow, so the window
opens at 60 ns. Each corner's window was compared with the same window 254 bits later (the same
patterns at the same parity, in runs to 261 ns), and from 60 ns on every figure agrees within its
resolution (0.5 ps, 1 % of eye, 0.01 UI) but the eye at fast, which reads 1.3 % low against the
later window for every start from 58 to 80 ns and so is not a settling term.
