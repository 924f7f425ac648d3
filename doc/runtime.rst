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
- A lane that starts with IREF on from the operating point and releases RST at 2 ns would let the
  window open about 8 ns sooner, but it moves the lane's even/odd by up to 1.3 ps at slow
  (doc/failures.rst, Lane, and signoff/pending, lane-window-settling).
- A 15 or 20 ps largest step in the lane (31 or 42 % less CPU) lowers the eye by 2.6 or 3.9 %
  against a 5 ps run.

Each bench's CPU
----------------

CPU seconds each bench printed, at each corner, the 20 dccmc samples summed, and each planted fault's
reruns. The run before is the clean-clone run of b4dde8e, and the later one the clean-clone run named
under Runs, both on this machine's 8 cores.

.. cpu begin

.. cpu end

Every row before and after
--------------------------

Each row's figure at each corner (samples listed one by one), from the values of the two runs above.

.. rows begin

.. rows end
