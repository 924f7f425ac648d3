Duty-cycle correction under mismatch
====================================

The duty loop trims CK until the averages of CK and CKB at the mux clock pins are equal, but the row
that matters is the even/odd UI difference at the main mux output. Three terms lie between the two,
and none of them is seen by the loop:

- the sensor's zero, the CK minus CKB average left when the mux output has no even/odd error. It
  comes from the unequal rise and fall edges of the trimmed clock (about -5 mV at typical, with no
  mismatch) and from any mismatch of the second clkbuf stage's loads (DR7);
- the offset of each mux select pair, which moves the mux's switching instants but not the clock
  net's averages (DR5);
- the trim step, since the search ends on a whole code.

The comparator's offset is removed by the chopped search, to within a code. Each mismatch sample
therefore needs its own code from its own sensor, and the bench dccmc finds it as the logic would.

Method
------

Each sample runs these steps at typical (DR8):

1. A transient of clkmux, loaded as in the lane with the 42 % bench clock (benches/clkmux_trim.spice),
   steps the code from 128 down to 48 in steps of 16, every 2 ns. Code 128 is held from the operating
   point, so its slot gives the untrimmed even/odd.
2. A second transient steps one code at a time through the codes within two of both nulls that the
   first one suggests (the even/odd null and the null of the CK minus CKB average).
3. The sensor's gain and zero are fitted on the table's CK minus CKB average against its even/odd,
   near the null.
4. The comparator's offset and the filter's time constants come from dutysense alone
   (benches/sensor_offset.spice), by bisection on strobed decisions with the filter started by
   ``.ic``.
5. tx_logic runs its chopped search on the real-number model with that table, sensor and offset
   (Icarus), and returns its code.
6. A third transient holds that code from the operating point, and the even/odd at the main mux
   output is averaged over its settled periods.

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
pair (20 seeds), so about 0.8 ps sigma of trimmed even/odd at the gain of DR7.
