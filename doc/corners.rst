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

Made by ``python3 -m slotdriver.crossed`` on the schematic with the kit's models.

===============  ====================================  =============  ==========  ==========  ===========  ============
bench            figure                                needs          ff-hot-low  ss-bcs-low  ff-wcs-high  tt-cold-high
===============  ====================================  =============  ==========  ==========  ===========  ============
bias_tb          NBIAS (V)                                            0.6395      0.6613      0.5666       0.613
bias_tb          NBIAS within 1 mV (ns)                under 45       25.97       19.96       19.91        19.51
latch_tb         latch swing, CMOS input (V)           at least 0.55  0.6201      0.6815      0.778        0.7444
latch_tb         latch swing, CML input (V)            at least 0.55  0.5762      0.6219      0.7148       0.6794
latch_tb         latch CK to Q (ps)                                   52.55       55.15       61.59        58.37
div2cml_startup  divider from a bias ramp (MHz)        625            625         625         625          625
div2cml_startup  divider swing (V)                     at least 0.55  0.5721      0.5608      0.7036       0.6472
div_chain_tb     CK625 duty                            0.47 to 0.53   0.5054      0.497       0.5073       0.5051
div_chain_tb     CK312 (MHz)                           312.5          312.5       312.5       312.5        312.5
mux2cmos_tb      CK625 to E (ps)                                      128.6       192.4       107.9        127.9
mux2cmos_tb      4:2 hold (ps)                         above 0        320         483.3       254          309.1
dutysense_tb     decision +1.4 mV, CHOP low            1              1.000       1.000       1.000        1.000
dutysense_tb     decision +1.4 mV, CHOP high           0              0.000        0.000      0.000        0.000
dutysense_tb     decision -1.4 mV, CHOP low            0              0.000        0.000      0.000        0.000
dutysense_tb     decision -1.4 mV, CHOP high           1              1.000       1.000       1.000        1.000
dutysense_tb     sensor slow pole (ns)                 at most 35     11.6        15.96       31.62        23.27
clkmux_tb        even/odd at code 65, 42 % clock (ps)                 -40.66      -64.46      -42.26       -53.83
padesd_cap       pad capacitance (fF)                  about 200      189.6       184.6       212.6        198.2
deemph           de-emphasis, code 13 (dB)             at least 6     6.654       6.41        6.724        6.776
deemph           largest step (dB)                     at most 1      0.7509      0.7375      0.7492       0.7526
deemph           reversals                             0              0           0           0            0
rloss            return loss (dB)                      at least 12    17.99       19.7        18.09        20.27
handoff          handoff setup (ps)                    above 0        416.8       299.7       458.2        427
handoff          handoff hold (ps)                                    367.1       483.1       328.1        360.2
===============  ====================================  =============  ==========  ==========  ===========  ============

The runs were made while the bias block's reference was changed to a low-voltage cascode that lowers
the IREF pin, so some of them predate that change, and they have not been repeated since.

Every block works at every crossing, and the locked rows that these benches carry (deemphasis_max,
deemphasis_step, deemphasis_monotonic, return_loss and handoff_setup) hold at all four, so
signoff/crossed.toml is not needed. The figures nearest their need are the divider's swing at
ss-bcs-low (0.56 V against the 0.55 V a CML latch needs), the CML-input latch's swing at ff-hot-low
(0.58 V), both where the best-case sheet and low supply meet, and the sensor filter's slow pole at
ff-wcs-high (31.6 ns against 35 ns), where rhigh is at its worst-case sheet and cold. The even/odd of
clkmux_tb is taken at a fixed code and says how far the trim must reach, which the trim bench judges
at the locked corners.

CPU time of each run in seconds, as each bench printed it (one run at a time):

===============  ==========  ==========  ===========  ============
bench            ff-hot-low  ss-bcs-low  ff-wcs-high  tt-cold-high
===============  ==========  ==========  ===========  ============
bias_tb          3.9         3.7         4.4          4.9
latch_tb         4.4         3.1         3.8          4.8
div2cml_startup  62.6        61.1        63.1         43.6
div_chain_tb     150.9       136.8       142.4        108.2
mux2cmos_tb      64.6        67.4        52.3         47.7
dutysense_tb     140.9       135.3       135.5        101.3
clkmux_tb        36.6        33.9        34.3         30.6
padesd_cap       0.3         0.4         0.3          0.3
deemph           55          53.5        55           34.6
rloss            1.6         1.9         2.3          1.9
handoff          139.5       149.7       141.7        142.5
===============  ==========  ==========  ===========  ============
