Crossed corners
===============

The four locked corners pair the slow process with low supply and worst-case passives, and the fast
process with high supply, cold and best-case passives. The specification's ranges allow other
pairings, which no locked corner covers: a fast process can run hot at low supply, and the
resistors and capacitors vary apart from the transistors. We ran the shortest bench of every block
once at four such crossings, outside CI, to find any block that stops working there.

========================  =======  ======  ======  =====================  ==========================================
Crossing                  Process  Supply  Temp    Resistors, capacitors  Options of ``slotdriver.run``
========================  =======  ======  ======  =====================  ==========================================
ff-hot-low                ff       1.14 V  105 C   bcs                    ``--corner fast --vdd 1.14 --temp 105``
ss-bcs-low                ss       1.14 V  -40 C   bcs                    ``--corner cold --res bcs --cap bcs``
ff-wcs-high               ff       1.26 V  -40 C   wcs                    ``--corner fast --res wcs --cap wcs``
tt-cold-high              tt       1.26 V  -40 C   typ                    ``--corner typ --vdd 1.26 --temp -40``
========================  =======  ======  ======  =====================  ==========================================

The ss crossing is taken cold, where thresholds are highest and the best-case sheet gives the
smallest swing. The ff crossing with worst-case passives is taken cold, where its swing and load
capacitance are largest. Each run is a hand run of a plain deck at a crossed corner, for example::

    python3 -m slotdriver.run benches/latch_tb.spice --corner cold --res bcs --cap bcs

and the handoff bench takes the same options (``python3 -m slotdriver.handoff --corner fast --vdd
1.14 --temp 105``). ``python3 -m slotdriver.crossed`` runs every bench below at every crossing, one
run at a time, writes each run's output under build/run/crossed/CROSSING/BENCH and prints the
figures with the command of each run. The driver is covered by the de-emphasis and return-loss
decks, which are shorter than driver_tb. The trim deck belongs to the trim bench, so clkmux is
covered here by clkmux_tb at its fixed code.

Results
-------

Made by ``python3 -m slotdriver.crossed`` on the schematic with the kit's models and the current
circuits, the four crossings as four runs at once (``--crossing NAME``). The latch, clkmux and
handoff benches were run again (``--bench``) after the latch clock resistors and the wider mux
data pairs went in, and clkmux_tb once more (``--bench clkmux_tb``) after the DAC reference went to
23 uA and clkmux's wire-load estimates left its schematic for the drawn layout. dutysense_tb was
run again (``--bench dutysense_tb``, the four crossings three at a time) after the comparator got
its preamplifier. The deck now holds the bias block for the preamplifier's tail, and it fits the
poles to the filter's differential response (Duty sensor comparator). These runs use the schematic
of every block, clkmux included. The de-emphasis, return-loss and handoff benches ran again
(``--bench deemph --bench rloss --bench handoff``, one run at a time) after the driver's switched
units became segments, the de-emphasis deck went to one transient a code, and the handoff bench to
its settled start. The threshold trim's bench (``--bench threshold``, one run at a time) ran once
the trim went into dutysense. bias_tb, clkmux_tb and dutysense_tb ran once more (``--bench
clkmux_tb --bench bias_tb --bench dutysense_tb``, the four crossings at once beside three closed-loop
runs) after the DAC reference became a bias unit cascoded from LINEG with the larger LSB and the
comparator got its threshold cells. Every decision of dutysense_tb stayed as it was, and at code 65
the 42 % clock now reads 7 to 18 ps nearer its null, because the LSB is larger.

latch_tb, clkmux_tb, div2cml_startup, mux2cmos_tb and handoff ran again (``--bench latch_tb --bench
clkmux_tb --bench div2cml_startup --bench mux2cmos_tb --bench handoff``, the four crossings at once)
after the retiming latches' regenerative pairs went from 6 to 10 um. The retime bench, which holds
latches 3, 4 and 5 in the whole slice with a new input bit at each of their closing edges, ran at the
four crossings with clkmux extracted, as its sign-off rows take it (``--bench retime --extracted
build/extracted/clkmux_folded.spice``). Its least input change after close is the earliest that a
latch's input moved after the CK edge on which the latch closes, at the mux clock pins, and its held
level the least output a latch kept at the end of its hold phase.

===============  ====================================  =============  ==========  ==========  ===========  ============
bench            figure                                needs          ff-hot-low  ss-bcs-low  ff-wcs-high  tt-cold-high
===============  ====================================  =============  ==========  ==========  ===========  ============
bias_tb          NBIAS (V)                                            0.6473      0.663       0.5682       0.613
bias_tb          NBIAS within 1 mV (ns)                under 45       31.29       20.32       22.68        19.50
latch_tb         latch swing, CMOS input (V)           at least 0.55  0.628       0.7004      0.7423       0.7418
latch_tb         latch swing, CML input (V)            at least 0.55  0.6534      0.6891      0.84         0.7725
latch_tb         latch CK to Q (ps)                                   116.9       113         136.6        123.8
div2cml_startup  divider from a bias ramp (MHz)        625            625.1       625         625          625
div2cml_startup  divider swing (V)                     at least 0.55  0.5791      0.5673      0.7085       0.6483
div_chain_tb     CK625 duty                            0.47 to 0.53   0.5054      0.497       0.5073       0.5051
div_chain_tb     CK312 (MHz)                           312.5          312.5       312.5       312.5        312.5
mux2cmos_tb      CK625 to E (ps)                                      128.2       191.5       107.6        127.3
mux2cmos_tb      4:2 hold (ps)                         above 0        320.7       483.7       254.9        309.8
dutysense_tb     decision +1.4 mV, CHOP low            1              1.000       1.000       1.000        1.000
dutysense_tb     decision +1.4 mV, CHOP high           0              0.000       0.000       0.000        0.000
dutysense_tb     decision -1.4 mV, CHOP low            0              0.000       0.000       0.000        0.000
dutysense_tb     decision -1.4 mV, CHOP high           1              1.000       1.000       1.000        1.000
dutysense_tb     sensor slow pole (ns)                 at most 35     15.73       20.65       32.23        26.16
dutysense_tb     sensor supply current (uA)            under 100      65.14       55.45       61.88        60.00
clkmux_tb        even/odd at code 65, 42 % clock (ps)                 -43.91      -58.08      -36.72       -47.17
padesd_cap       pad capacitance (fF)                  about 200      188.8       183.8       211.2        197.1
deemph           de-emphasis, code 13 (dB)             at least 6     6.678       6.750       6.761        6.826
deemph           largest step (dB)                     at most 1      0.7522      0.7553      0.7515       0.7547
deemph           reversals                             0              0           0           0            0
rloss            return loss (dB)                      at least 12    17.29       19.3        18.1         20.18
handoff          handoff setup (ps)                    above 0        417.0       300.5       455.7        424.6
handoff          handoff hold (ps)                                    368.2       483.1       330.3        362.5
retime           wrong holds, latches 3 to 5, of 72    0              0           0           0            0
retime           least held level (V)                                 0.515       0.536       0.688        0.633
retime           least input change after close (ps)                 99.2        130.1       121.3        111
threshold        threshold step (mV)                                  1.701       1.036       1.052        1.042
threshold        threshold DNL (LSB)                   at most 0.5    0.012       0.008       0.006        0.006
threshold        threshold at code 1 (mV)              at most -15    -25.52      -15.54      -15.77       -15.63
threshold        threshold at code 31 (mV)             at least 15    25.52       15.54       15.77        15.63
threshold        threshold reversals                   0              0           0           0            0
threshold        TSIGN high at zero magnitude (uV)                    20.44       -0.01       -0.14        -0.05
threshold        largest trim cell's margin (mV)       above 0        47.8        81.2        135.9        109.7
threshold        CMP at zero input, code 1 and 31      0 and 1        0 and 1     0 and 1     0 and 1      0 and 1
threshold        sensor current, full trim (uA)        under 100      63.1        55.7        61.2         59.6
===============  ====================================  =============  ==========  ==========  ===========  ============

Each block's shortest bench works at every crossing. Two benches hold a chain of blocks with moving
data: handoff (the dividers and the CMOS tree into latches 1 and 2) and retime (latches 2 to 5 in
the whole slice). The lane itself ran at one crossing only, ff at 1.14 V and 105 C by hand (Design
failures, Post-cursor latch took the next bit with fast devices hot), and the sign-off row
retime_wrong_holds_hot runs the retime bench with fast devices and best-case passives at 105 C at
both supplies. The locked rows that these benches carry (deemphasis_max, deemphasis_step,
deemphasis_monotonic, return_loss and handoff_setup) hold at all four crossings, as do the threshold
trim's own rows and the retime rows, so signoff/crossed.toml is not needed. The figures nearest
their need are the divider's swing at ss-bcs-low (0.57 V against the 0.55 V a CML latch needs), the
CMOS-input latch's swing at ff-hot-low (0.63 V), both where the best-case sheet and low supply meet,
and the sensor filter's slow pole at ff-wcs-high (32.3 ns against 35 ns), where rhigh is at its
worst-case sheet and cold. The even/odd of clkmux_tb is taken at a fixed code and says how far the
trim must reach, which the trim bench judges at the locked corners. The threshold trim's range is
least at ss-bcs-low (15.54 mV), where the cold slow process and the low sheet meet. Its step and its
largest cell's margin are at their extremes at ff-hot-low (1.70 mV and 48 mV), where leakage also
moves code 16 by 20 uV with TSIGN.

CPU time of each run in seconds, as each bench printed it (each crossing's runs one at a time; the
last bias_tb and dutysense_tb runs four at a time beside other runs, which slows them, and the last
runs of the latch and retime benches four at a time on an otherwise quiet machine):

===============  ==========  ==========  ===========  ============
bench            ff-hot-low  ss-bcs-low  ff-wcs-high  tt-cold-high
===============  ==========  ==========  ===========  ============
bias_tb          5.3         4.8         5.1          5.5
latch_tb         1.5         1.5         1.5          1.5
div2cml_startup  19.4        19.6        21.5         19.2
div_chain_tb     75.1        76.6        85.1         75.1
mux2cmos_tb      18.7        19.6        18.4         18.8
dutysense_tb     271.9       279.4       269.5        268.3
clkmux_tb        13.8        14          13.8         14.1
padesd_cap       0.3         0.3         0.2          0.2
deemph           12.1        11.4        13.3         10.9
rloss            0.6         1.3         0.8          0.7
handoff          22.9        23.7        24.9         24.4
retime           45          46.8        48           48.3
threshold        23.2        29.8        20           25.2
===============  ==========  ==========  ===========  ============
