Sign-off run time
=================

CI runs ``.ci/run`` on a clean clone: it installs what the project uses, builds from source, draws and
extracts clkmux, and runs ``make test``, which runs the unit tests beside ``signoff run`` on both
configurations (the slice's, signoff/tx.toml, and the drawn block's, signoff/clkmux.toml). The run
must end within 30 minutes on 8 cores and within 110 on 2, CI's limit being 120. Every bench prints
its CPU time (cpu_s), and this page keeps each bench's CPU at each corner from a clean-clone run
beside the run before, and every row's figure from both.

Where the time goes
-------------------

signoff starts the runs of every row in the order of the locked limits, as many at once as it has
cores: the lane at its four corners and the first dccmc samples go first, the trim, de-emphasis,
return loss and handoff benches follow, and the logic's flow comes last. The planted faults' reruns
start only when every row has finished, each with a share of the cores (two of eight, one of two).
dac-sign is listed first among them, because its rerun is the longest: the lane bench's model part
at the four corners, one after another on 2 cores.

Most of the CPU is ngspice on the clkmux trim deck (benches/clkmux_trim.spice), which the lane's
model part, the trim bench and dccmc each run for their own code tables, since benches share no
results, and on the transistor lane itself. A bench's figures come only from its own runs at the
same corner. The lane bench runs its model part (code table, sensor, driver pulse, the logic's search
and the predicted eye) and then the transistor lane at the code found, so the model's tables are
measured once a corner, not twice as when a separate model bench printed the model's rows.

Runs
----

Each run is a clean clone with an empty HOME, timed as a whole from ``.ci/run`` to its exit (wall
time, and user plus system CPU of everything it started). The earlier record of 9bc9010, made on
another machine of the same kind, took 39.8 minutes on 8 cores and 240 CPU minutes, and 124.7
minutes under ``taskset -c 0,1``. This machine is faster, so the runs below are compared with each
other only.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 14 46

   * - Tree
     - Cores
     - Wall (min)
     - CPU (min)
     - Verdicts
   * - 9bc9010
     - 8
     - 34.3
     - 217.0
     - Every row and fault ran. Both configurations ended SIGNOFF FAIL on the lock check alone,
       because the locked limits had changed since that tree (the model's figures under the lane,
       the 20 dB rows moved). Spec 27 of 36 items, the nine open ones not built yet, faults 3 of 3.
   * - e97472b
     - 8
     - 25.8
     - 140.1
     - clkmux SIGNOFF PASS. tx SIGNOFF OPEN on the nine locked rows not built yet (spec 27 of 36),
       faults 3 of 3, lock passed. 409 unit tests passed.
   * - 9373a41
     - 2
     - 68.0
     - 130.0
     - The same code as e97472b with the documents of its run, under ``taskset -c 0,1``. clkmux
       SIGNOFF PASS, tx SIGNOFF OPEN on the same nine rows (spec 27 of 36), faults 3 of 3, 409
       unit tests passed.
   * - a308415
     - 8
     - 23.3
     - 130.4
     - The code of e97472b with one helper for the decks' stop time, and the documents. clkmux
       SIGNOFF PASS, tx SIGNOFF OPEN on the same nine rows, faults 3 of 3, 409 unit tests passed;
       the sign-off table of every row the same as the run of e97472b's, figure for figure.
   * - 0720b65
     - 8
     - 25.2
     - 136.1
     - a308415 with the stop-time helper reading the deck through the parser kit already had. The
       same verdicts, 410 unit tests passed, the same sign-off table figure for figure.
   * - c7e1040
     - 8
     - 23.7
     - 130.5
     - With the duty tracking: the tail-like DAC reference, the threshold trim and its bench, the
       tracking logic and the temperature ramp in the lane's model part at slow. clkmux SIGNOFF PASS,
       tx SIGNOFF OPEN on the eight locked rows of the pre-cursor tap and the 20 dB channel (spec 33
       of 41, evenodd_drift met), faults 3 of 3, 463 unit tests passed. The closed-loop runs outside
       CI were held for its length.
   * - 6665fd1
     - 8
     - 16.5
     - 93.8
     - Tracking through every mode change, on an AMD EPYC machine of the same kind with 8 cores,
       not the Xeon of the runs above. clkmux SIGNOFF PASS, tx SIGNOFF OPEN on the same eight rows
       (spec 33 of 41), faults 3 of 3, 475 unit tests passed.
   * - 4fd89cd
     - 8
     - 16.5
     - 91.5
     - 6665fd1 with the mode-change sequences also at the bench's noise (bench logic 115 CPU s), on
       the same machine. The same verdicts and every row's figure the same as in the run of 6665fd1.
   * - c93e178
     - 8
     - 14.8
     - 87.6
     - With the retime bench and the 10 um regenerative pairs, on the same machine. clkmux SIGNOFF
       PASS, tx SIGNOFF OPEN on the same eight rows (spec 35 of 43 with the two retime rows), faults
       4 of 4, 487 unit tests passed.

The duty tracking added, against the run of 0720b65: the -40 C code table, the threshold sweep and
the six ramp runs in the lane's model part at slow (345 CPU s against 198), bench threshold at four
corners (77 CPU s), the tracking cases of bench logic (105 CPU s against 99) and the flow on the
larger logic (1196 CPU s against 919). The other benches read 10 to 25 % less CPU in this run than in
that of 0720b65 with the same decks (trim 766 against 990 CPU s, dccmc 1552 against 1853), which we
put down to the machine's load in the two runs rather than to the change, so the whole run's 130.5
CPU minutes against 136.1 is not a saving. On 2 cores the wall time has come to the CPU over 2 plus
about 6 minutes, which puts this run near 71 minutes there; it was not timed under ``taskset``.

Tracking through mode changes added, measured on the machine of 6665fd1, bench logic's 107
mode-change cases (98 CPU s by hand against 59 without them, 103 in the sign-off run; the 16 noisy
runs of the findings' sequences in 4fd89cd bring it to 111 by hand and 115 in its sign-off run) and a larger
logic for the flow (282 flops against 265). Against the 72 CPU minutes of 717434b's tree on a
machine of this kind (each bench's CPU in the architecture, Verification), the sign-off run of
6665fd1 read the flow at 17.6 CPU minutes against 9.4, the lane at 28.0 against 22.6, dccmc at 18.8
against 14.9 and trim at 7.6 against 8.4. The lane's and dccmc's decks did not change, so we put
most of their difference down to the machines and their load in the two runs, and the flow's to the
larger logic and its idle threads (742 CPU s by hand on 4 threads with nothing beside it, 1156 with
the unit tests running). The generated tables below still compare the runs of c7e1040 and 0720b65,
since no run folder of this machine before the change was kept.

The retime bench added six runs of about a minute each to the rows (its four corners and the two
hot ones, 382 CPU s in the sign-off run of c93e178) and two to the faults (weak-hold, 157 CPU s),
about 9 CPU minutes, which the run's 87.6 CPU minutes against 91.5 for 4fd89cd does not show: the
two runs differ by more than that on this machine.

So the run of e97472b took 64.6 % of the CPU of the run of 9bc9010 on the same machine. The rows'
benches took 122.6 CPU minutes against 194.3, the faults' reruns 13.4 against 18.5, and build,
extraction and unit tests the rest. On 2 cores the wall time came to the CPU over 2 plus 3
minutes, and the CPU was 7 % less than on 8 cores, where the runs share the memory bandwidth and
the clock of a fully loaded chip.

Cuts
----

Each cut below was measured before it went in, and its figures were held against the run before.
A larger time step was also held against a run at half the step.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Bench
     - Change
     - What was measured
   * - model, lane
     - The coarse table of the 42 % clock stops at code 128 (every 16th code to 96, then 128). The
       42 % null lies at codes 26 to 63 at every corner and the search's first decision is at 128,
       and the codes up to 96 come first, so they are simulated as in the whole table.
     - Every model figure at typical and slow the same as in the run before (codes, cycles, eye,
       margin, predicted even/odd), the shifted nulls within 0.05 code. The table's transient is 84
       ns in place of 120.
   * - model, lane
     - A table with no sign change over its coarse codes gets no fine run, since there is no null to
       resolve. Only a broken circuit has such a table, and the dac-sign fault's reruns take half the
       time.
     - With the dac-sign patch at typical the model still prints cal_cycles 4097 and fails
       calibration_time, in 170 s of wall time.
   * - model, lane
     - The comparator and driver pulse decks run beside the code table, each in its own folder and
       ngspice process.
     - Wall time only (292 s against 557 s at typical); the CPU is the same.
   * - trim (both configurations)
     - Fine runs at a 10 ps largest step, as the coarse runs, in place of 5 ps.
     - Against 5 ps at the four corners: least even/odd within 0.37 ps over both clocks, step and
       reversals unchanged (they come from the coarse runs and the DAC sweep), first-stage edge within
       0.3 ps.
   * - trim (clkmux.toml)
     - The drawn block's bench, whose one row is the 42 % residual, leaves out the DAC sweep and the
       coarse codes past 96, which place its fine run on the same codes.
     - The same residual as the slice's trim bench on the same netlist.
   * - dccmc
     - Fine run at 10 ps, as the coarse run; the final run at the found code keeps 5 ps.
     - All 20 samples: the same code, offset and trimmed figure as at 5 ps.
   * - lane
     - ``set xtrtol=7`` (ngspice puts trtol at 1 in any deck with XSPICE devices), 128 bits checked
       (every PRBS7 pattern once) in place of 140, transient to 97.4 ns.
     - At the four corners the eye moved by 0.45 % at most, the width by 0.01 UI, even/odd by 0.34
       ps and the energy by 0.1 %; the run takes 12 to 20 % fewer time steps. At typical the 5 ps
       run's eye is 0.73 % above the 10 ps run's, and 0.99 % above it with xtrtol 7.
   * - handoff
     - The transient ends at 32 ns in place of 44, so the window holds 10 clock periods after the
       24 ns of settling. The data repeats every CK625 period.
     - Least setup the same at every corner (on the run before's waveforms cut at 32 ns, and in new
       runs at typical and slow), hold within 0.6 ps.
   * - flow
     - The stock flow runs on every core it may use in place of three.
     - The routed database's checksum and every figure are the same with 8 threads as with 3. The
       flow starts last, where the other benches are ending.
   * - lane (model bench gone)
     - Bench model, which ran the lane bench's model part again at every corner, is gone. The lane
       prints the model's figures under names of their own, and on DCC_FAIL stops after them with
       exit 0, so fault dac-sign reruns the model part alone.
     - The same model figures at every corner (calibration_time 1638, horizontal_margin 0.794 to
       0.812 UI). dac-sign's rerun went from 12.0 to 9.4 CPU minutes and still fails
       calibration_time (4097).
   * - every deck that holds the driver
     - The driver's 13 switched units are four segments of 1, 2, 4 and 6 units, one instance each
       (Driver, doc/design.rst).
     - The trim coarse deck with the old and new driver side by side: 83.6 and 48.3 CPU s, the same
       table. Lane at typical (hand runs): eye 144.655 against 144.644 mV, even/odd 2.105 against
       2.081 ps, energy the same to 0.001 %. Old and new drivers give the same output to 1e-11 V at
       every code.
   * - deemph
     - One short transient a code from that code's operating point, in place of one transient that
       stepped the codes every 8 ns.
     - The stepped deck read before NBIAS settled, 0.02 to 0.05 dB low at typical, slow and fast and
       0.29 dB low at cold at code 13. The old driver in the new deck gives 6.7782, 6.5978 and 6.6847
       dB at typical, slow and cold, as the new driver does, and as the old deck with 18 ns of
       settling does at typical (6.7781 dB). 62 CPU s a corner became 11.
   * - dccmc
     - The trimmed figure is the fine run's row at the found code, and the third transient that held
       the code from the operating point runs only for a code outside the fine run.
     - On the 20 samples of the run of 9bc9010 the fine row lies nearer the value that the code
       settles to over 16 ns on 15 samples, and within 0.27 ps of the third transient on the other 5
       (doc/dccmc.rst, Final transient and settling).
   * - lane, handoff (settled start)
     - IREF on in the operating point, the logic's reset levels on its lines from the operating
       point, RST at 2 ns. The lane's window opens at 60 ns (transient to 112.4 ns) and the
       handoff's at 16 ns (transient to 24 ns).
     - Each window against the same window 254 bits later (lane, runs to 261 ns) and against a 40 ns
       window (handoff): every figure agrees within its resolution but the lane's eye at fast, 1.3 %
       low for every start from 58 to 80 ns. The lane's figures moved toward those settled values
       (even/odd at slow 5.05 to 6.53 ps against 6.95 ps settled, eye width 0.86 to 0.84 UI), NBIAS
       drift at slow from 2.3 to 0.4 mV, and handoff setup at slow 284.1 to 285.7 ps against 285.8
       ps. The lane costs 18 % more CPU at typical, the handoff 20 % less.
   * - flow
     - At most 4 threads in place of every core.
     - 790 against 907 CPU s on 8 threads, both runs side by side on this machine, every figure the
       same.

Hand runs now take the configuration's [spice] options (``method=gear reltol=1e-3``) on the header,
as signed runs do. Before, a hand run of a deck without its own options line (pulse, sensor offset,
handoff) simulated with the trapezoidal method, and its model eye read 1.7 mV higher than the signed
run's at typical.

Tried and left out:

- KLU (``.options klu``) ran the clkmux trim deck 25 % faster on the extracted block, but it stopped
  with a time step too small at a PSP noise node of div2cml on two of seven trim runs (the 58 %
  fine runs at typical and slow), where Sparse runs through, and on a third run one code's even/odd
  differed from Sparse's by 2.9 ps. In dccmc it moved the code of two samples of 20 (seed 1 from 31
  to 30, seed 7 from 36 to 37): their divider starts close to its balance (D625 - D625B = -4.3 mV
  on seed 7), its first edge comes 1.4 ps apart with the two solvers, and the fine rows then move by
  up to 1.4 ps. It made the handoff and lane decks two to three times slower.
- An earlier window with the settled start. The clock duty still follows the trim DAC's tail after
  its step from code 128 until about 58 ns at slow, so a window at 45 ns reads even/odd 0.57 ps and
  the eye width 0.02 UI off their settled values there.
- Reading dccmc's trimmed figure with no transient of its own was first judged against the third
  transient alone, which it differs from by up to 1.66 ps. Only the runs that held each code for 16
  ns showed which of the two lies nearer the settled value.
- A 15 or 20 ps largest step in the lane (31 or 42 % less CPU) lowers the eye by 2.6 or 3.9 %
  against a 5 ps run.

Each bench's CPU
----------------

CPU seconds each bench printed, at each corner, the 20 dccmc samples summed, and each planted fault's
reruns. Before is the clean-clone run of 9bc9010 and after the clean-clone run of e97472b, both on
this machine's 8 cores (Runs).

.. cpu begin

.. generated by python3 -m slotdriver.runtime from the two runs named above

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Bench
     - Corner
     - Before (CPU s)
     - After (CPU s)
   * - tx: dccmc
     - 20 samples
     - 3393
     - 1916
   * - tx: deemph
     - typ
     - 62
     - 17
   * - tx: deemph
     - slow
     - 62
     - 12
   * - tx: deemph
     - cold
     - 63
     - 12
   * - tx: deemph
     - fast
     - 65
     - 14
   * - tx: flow
     - typ
     - 964
     - 922
   * - tx: handoff
     - typ
     - 131
     - 75
   * - tx: handoff
     - slow
     - 130
     - 72
   * - tx: handoff
     - cold
     - 139
     - 79
   * - tx: handoff
     - fast
     - 121
     - 91
   * - tx: lane
     - typ
     - 832
     - 688
   * - tx: lane
     - slow
     - 768
     - 648
   * - tx: lane
     - cold
     - 795
     - 686
   * - tx: lane
     - fast
     - 844
     - 710
   * - tx: logic
     - typ
     - 103
     - 97
   * - tx: model
     - typ
     - 334
     - 
   * - tx: model
     - slow
     - 269
     - 
   * - tx: model
     - cold
     - 292
     - 
   * - tx: model
     - fast
     - 335
     - 
   * - tx: reset
     - typ
     - 0
     - 0
   * - tx: rloss
     - typ
     - 2
     - 1
   * - tx: rloss
     - slow
     - 3
     - 1
   * - tx: rloss
     - cold
     - 3
     - 1
   * - tx: rloss
     - fast
     - 3
     - 1
   * - tx: trim
     - typ
     - 412
     - 249
   * - tx: trim
     - slow
     - 308
     - 229
   * - tx: trim
     - cold
     - 364
     - 261
   * - tx: trim
     - fast
     - 405
     - 260
   * - clkmux: trim
     - typ
     - 125
     - 77
   * - clkmux: trim
     - slow
     - 103
     - 75
   * - clkmux: trim
     - cold
     - 105
     - 78
   * - clkmux: trim
     - fast
     - 124
     - 86
   * - every bench run
     - 
     - 194.3 min
     - 122.6 min

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Fault
     - Before (CPU s)
     - After (CPU s)
   * - clkmux: missing-contact
     - 0
     - 0
   * - tx: chop-undo
     - 166
     - 174
   * - tx: dac-sign
     - 722
     - 565
   * - tx: post-polarity
     - 222
     - 67

.. cpu end

Every row before and after
--------------------------

Each row's figure at each corner (samples listed one by one), from the values of the two runs above.

.. rows begin

.. generated by python3 -m slotdriver.runtime from the two runs named above

.. list-table::
   :header-rows: 1
   :widths: 30 18 17 17 18

   * - Row
     - Where
     - Before
     - After
     - Change
   * - clkmux: trim_range_42_drawn
     - typ
     - 0.046
     - 0.045
     - -0.001
   * - clkmux: trim_range_42_drawn
     - slow
     - 1.022
     - 0.672
     - -0.35
   * - clkmux: trim_range_42_drawn
     - cold
     - 0.953
     - 0.953
     - +0
   * - clkmux: trim_range_42_drawn
     - fast
     - 0.047
     - 0.047
     - +0
   * - tx: calibration_time
     - typ
     - 1638
     - 1638
     - +0
   * - tx: calibration_time
     - slow
     - 1638
     - 1638
     - +0
   * - tx: calibration_time
     - cold
     - 1638
     - 1638
     - +0
   * - tx: calibration_time
     - fast
     - 1638
     - 1638
     - +0
   * - tx: comparator_offset_sigma
     - typ, sigma of 20 samples
     - 1.12012
     - 1.12012
     - +0
   * - tx: deemphasis_max
     - typ
     - 6.73116
     - 6.77811
     - +0.04695
   * - tx: deemphasis_max
     - slow
     - 6.57436
     - 6.59789
     - +0.02353
   * - tx: deemphasis_max
     - cold
     - 6.39776
     - 6.68469
     - +0.2869
   * - tx: deemphasis_max
     - fast
     - 6.73656
     - 6.76396
     - +0.0274
   * - tx: deemphasis_monotonic
     - typ
     - 0
     - 0
     - +0
   * - tx: deemphasis_monotonic
     - slow
     - 0
     - 0
     - +0
   * - tx: deemphasis_monotonic
     - cold
     - 0
     - 0
     - +0
   * - tx: deemphasis_monotonic
     - fast
     - 0
     - 0
     - +0
   * - tx: deemphasis_step
     - typ
     - 0.751617
     - 0.753905
     - +0.002288
   * - tx: deemphasis_step
     - slow
     - 0.752452
     - 0.753831
     - +0.001379
   * - tx: deemphasis_step
     - cold
     - 0.740766
     - 0.75659
     - +0.01582
   * - tx: deemphasis_step
     - fast
     - 0.751381
     - 0.752223
     - +0.000842
   * - tx: energy
     - typ
     - 15.7949
     - 15.7914
     - -0.0035
   * - tx: evenodd_trimmed
     - typ sample 1
     - 5.334
     - 7.558
     - +2.224
   * - tx: evenodd_trimmed
     - typ sample 10
     - 0.026
     - 0.828
     - +0.802
   * - tx: evenodd_trimmed
     - typ sample 11
     - 2.854
     - 2.749
     - -0.105
   * - tx: evenodd_trimmed
     - typ sample 12
     - 2.488
     - 2.211
     - -0.277
   * - tx: evenodd_trimmed
     - typ sample 13
     - 3.381
     - 1.788
     - -1.593
   * - tx: evenodd_trimmed
     - typ sample 14
     - 0.462
     - 0.903
     - +0.441
   * - tx: evenodd_trimmed
     - typ sample 15
     - 4.137
     - 2.533
     - -1.604
   * - tx: evenodd_trimmed
     - typ sample 16
     - 3.066
     - 3.801
     - +0.735
   * - tx: evenodd_trimmed
     - typ sample 17
     - 3.637
     - 3.652
     - +0.015
   * - tx: evenodd_trimmed
     - typ sample 18
     - 2.055
     - 1.358
     - -0.697
   * - tx: evenodd_trimmed
     - typ sample 19
     - 0.738
     - 1.396
     - +0.658
   * - tx: evenodd_trimmed
     - typ sample 2
     - 1.602
     - 1.137
     - -0.465
   * - tx: evenodd_trimmed
     - typ sample 20
     - 5.172
     - 5.978
     - +0.806
   * - tx: evenodd_trimmed
     - typ sample 3
     - 4.53
     - 4.267
     - -0.263
   * - tx: evenodd_trimmed
     - typ sample 4
     - 8.46
     - 8.36
     - -0.1
   * - tx: evenodd_trimmed
     - typ sample 5
     - 2.896
     - 2.818
     - -0.078
   * - tx: evenodd_trimmed
     - typ sample 6
     - 0.951
     - 0.394
     - -0.557
   * - tx: evenodd_trimmed
     - typ sample 7
     - 2.597
     - 3.432
     - +0.835
   * - tx: evenodd_trimmed
     - typ sample 8
     - 2.187
     - 2.404
     - +0.217
   * - tx: evenodd_trimmed
     - typ sample 9
     - 2.783
     - 3.57
     - +0.787
   * - tx: evenodd_trimmed_stretch
     - typ sample 1
     - 5.334
     - 7.558
     - +2.224
   * - tx: evenodd_trimmed_stretch
     - typ sample 10
     - 0.026
     - 0.828
     - +0.802
   * - tx: evenodd_trimmed_stretch
     - typ sample 11
     - 2.854
     - 2.749
     - -0.105
   * - tx: evenodd_trimmed_stretch
     - typ sample 12
     - 2.488
     - 2.211
     - -0.277
   * - tx: evenodd_trimmed_stretch
     - typ sample 13
     - 3.381
     - 1.788
     - -1.593
   * - tx: evenodd_trimmed_stretch
     - typ sample 14
     - 0.462
     - 0.903
     - +0.441
   * - tx: evenodd_trimmed_stretch
     - typ sample 15
     - 4.137
     - 2.533
     - -1.604
   * - tx: evenodd_trimmed_stretch
     - typ sample 16
     - 3.066
     - 3.801
     - +0.735
   * - tx: evenodd_trimmed_stretch
     - typ sample 17
     - 3.637
     - 3.652
     - +0.015
   * - tx: evenodd_trimmed_stretch
     - typ sample 18
     - 2.055
     - 1.358
     - -0.697
   * - tx: evenodd_trimmed_stretch
     - typ sample 19
     - 0.738
     - 1.396
     - +0.658
   * - tx: evenodd_trimmed_stretch
     - typ sample 2
     - 1.602
     - 1.137
     - -0.465
   * - tx: evenodd_trimmed_stretch
     - typ sample 20
     - 5.172
     - 5.978
     - +0.806
   * - tx: evenodd_trimmed_stretch
     - typ sample 3
     - 4.53
     - 4.267
     - -0.263
   * - tx: evenodd_trimmed_stretch
     - typ sample 4
     - 8.46
     - 8.36
     - -0.1
   * - tx: evenodd_trimmed_stretch
     - typ sample 5
     - 2.896
     - 2.818
     - -0.078
   * - tx: evenodd_trimmed_stretch
     - typ sample 6
     - 0.951
     - 0.394
     - -0.557
   * - tx: evenodd_trimmed_stretch
     - typ sample 7
     - 2.597
     - 3.432
     - +0.835
   * - tx: evenodd_trimmed_stretch
     - typ sample 8
     - 2.187
     - 2.404
     - +0.217
   * - tx: evenodd_trimmed_stretch
     - typ sample 9
     - 2.783
     - 3.57
     - +0.787
   * - tx: evenodd_untrimmed
     - typ sample 1
     - 153.997
     - 154
     - +0.003
   * - tx: evenodd_untrimmed
     - typ sample 10
     - 159.143
     - 159.131
     - -0.012
   * - tx: evenodd_untrimmed
     - typ sample 11
     - 145.491
     - 145.501
     - +0.01
   * - tx: evenodd_untrimmed
     - typ sample 12
     - 162.153
     - 162.157
     - +0.004
   * - tx: evenodd_untrimmed
     - typ sample 13
     - 160.823
     - 160.822
     - -0.001
   * - tx: evenodd_untrimmed
     - typ sample 14
     - 159.178
     - 159.179
     - +0.001
   * - tx: evenodd_untrimmed
     - typ sample 15
     - 155.038
     - 155.048
     - +0.01
   * - tx: evenodd_untrimmed
     - typ sample 16
     - 138.156
     - 138.155
     - -0.001
   * - tx: evenodd_untrimmed
     - typ sample 17
     - 158.105
     - 158.103
     - -0.002
   * - tx: evenodd_untrimmed
     - typ sample 18
     - 136.453
     - 136.392
     - -0.061
   * - tx: evenodd_untrimmed
     - typ sample 19
     - 130.544
     - 130.549
     - +0.005
   * - tx: evenodd_untrimmed
     - typ sample 2
     - 131.944
     - 131.954
     - +0.01
   * - tx: evenodd_untrimmed
     - typ sample 20
     - 151.937
     - 151.923
     - -0.014
   * - tx: evenodd_untrimmed
     - typ sample 3
     - 164.917
     - 164.916
     - -0.001
   * - tx: evenodd_untrimmed
     - typ sample 4
     - 140.624
     - 140.641
     - +0.017
   * - tx: evenodd_untrimmed
     - typ sample 5
     - 147.818
     - 147.821
     - +0.003
   * - tx: evenodd_untrimmed
     - typ sample 6
     - 141.886
     - 141.866
     - -0.02
   * - tx: evenodd_untrimmed
     - typ sample 7
     - 153.041
     - 153.037
     - -0.004
   * - tx: evenodd_untrimmed
     - typ sample 8
     - 146.099
     - 146.114
     - +0.015
   * - tx: evenodd_untrimmed
     - typ sample 9
     - 159.25
     - 159.245
     - -0.005
   * - tx: eye_height
     - slow
     - 134.483
     - 132.707
     - -1.776
   * - tx: eye_width
     - slow
     - 0.86
     - 0.84
     - -0.02
   * - tx: handoff_setup
     - typ
     - 393.2
     - 393.4
     - +0.2
   * - tx: handoff_setup
     - slow
     - 284.1
     - 285.7
     - +1.6
   * - tx: handoff_setup
     - cold
     - 288.3
     - 288.6
     - +0.3
   * - tx: handoff_setup
     - fast
     - 466.8
     - 467
     - +0.2
   * - tx: horizontal_margin
     - typ
     - 0.811985
     - 0.811985
     - +0
   * - tx: horizontal_margin
     - slow
     - 0.79382
     - 0.79382
     - +0
   * - tx: horizontal_margin
     - cold
     - 0.79413
     - 0.797364
     - +0.003234
   * - tx: horizontal_margin
     - fast
     - 0.810734
     - 0.81106
     - +0.000326
   * - tx: logic_bench
     - typ
     - 0
     - 0
     - +0
   * - tx: logic_hold_fast
     - typ
     - 0.1085
     - 0.1099
     - +0.0014
   * - tx: logic_hold_slow
     - typ
     - 0.1434
     - 0.1572
     - +0.0138
   * - tx: logic_reset
     - typ
     - 0
     - 0
     - +0
   * - tx: logic_routing
     - typ
     - 0
     - 0
     - +0
   * - tx: logic_setup_fast
     - typ
     - 1.3066
     - 1.4052
     - +0.0986
   * - tx: logic_setup_slow
     - typ
     - 0.0547
     - 0.2838
     - +0.2291
   * - tx: model_agreement
     - typ
     - 3.70839
     - 4.42017
     - +0.7118
   * - tx: model_agreement
     - slow
     - 8.00545
     - 9.45125
     - +1.446
   * - tx: model_agreement
     - cold
     - 1.39935
     - 0.958834
     - -0.4405
   * - tx: model_agreement
     - fast
     - 1.52523
     - 2.4457
     - +0.9205
   * - tx: prbs_bits
     - typ
     - 128
     - 128
     - +0
   * - tx: prbs_bits
     - slow
     - 128
     - 128
     - +0
   * - tx: prbs_bits
     - cold
     - 128
     - 128
     - +0
   * - tx: prbs_bits
     - fast
     - 128
     - 128
     - +0
   * - tx: prbs_bits_typ
     - typ
     - 128
     - 128
     - +0
   * - tx: prbs_errors
     - typ
     - 0
     - 0
     - +0
   * - tx: prbs_errors
     - slow
     - 0
     - 0
     - +0
   * - tx: prbs_errors
     - cold
     - 0
     - 0
     - +0
   * - tx: prbs_errors
     - fast
     - 0
     - 0
     - +0
   * - tx: prbs_errors_typ
     - typ
     - 0
     - 0
     - +0
   * - tx: return_loss
     - typ
     - 19.2043
     - 19.2043
     - +0
   * - tx: return_loss
     - slow
     - 18.1585
     - 18.1585
     - +0
   * - tx: return_loss
     - cold
     - 18.7091
     - 18.7091
     - +0
   * - tx: return_loss
     - fast
     - 19.0297
     - 19.0297
     - +0
   * - tx: trim_monotonic
     - typ
     - 0
     - 0
     - +0
   * - tx: trim_monotonic
     - slow
     - 0
     - 0
     - +0
   * - tx: trim_monotonic
     - cold
     - 0
     - 0
     - +0
   * - tx: trim_monotonic
     - fast
     - 0
     - 0
     - +0
   * - tx: trim_range_42
     - typ
     - 0.046
     - 0.045
     - -0.001
   * - tx: trim_range_42
     - slow
     - 1.022
     - 0.672
     - -0.35
   * - tx: trim_range_42
     - cold
     - 0.953
     - 0.953
     - +0
   * - tx: trim_range_42
     - fast
     - 0.047
     - 0.047
     - +0
   * - tx: trim_range_58
     - typ
     - 0.417
     - 0.416
     - -0.001
   * - tx: trim_range_58
     - slow
     - 0.277
     - 0.277
     - +0
   * - tx: trim_range_58
     - cold
     - 0.553
     - 0.553
     - +0
   * - tx: trim_range_58
     - fast
     - 0.502
     - 0.502
     - +0
   * - tx: trim_step
     - typ
     - 2.228
     - 2.228
     - +0
   * - tx: trim_step
     - slow
     - 4.502
     - 4.47
     - -0.032
   * - tx: trim_step
     - cold
     - 2.233
     - 2.233
     - +0
   * - tx: trim_step
     - fast
     - 1.846
     - 1.846
     - +0

.. rows end
