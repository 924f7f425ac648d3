Drawn clkmux
============

clkmux (the clock buffer, its trim DAC and both final muxes) is the one block drawn so far, because
its wiring loads the clock and sets the mux's even/odd. ``layout/clkmux.py`` draws it with
klayout.db from the kit's own PCells (nmos, pmos, rppd, cmim, ptap1, ntap1) and hand-placed wiring:

.. code-block:: sh

   make layout       # build/layout/clkmux.gds (never committed)
   make extract      # signoff extract, then the fingers folded into m (below)
   make layout-png   # doc/img/layout_clkmux.png

.. image:: img/layout_clkmux.png

Floorplan
---------

The DAC sits on the left, the clock buffer in the middle and the two muxes on the right, back to
back on a shared VSS row with POST mirrored below MAIN. A channel between the buffer and the muxes
carries the clock trunk, the bias line and the muxes' A inputs, which leave at the top (MAIN) and
bottom (POST) edges. The B inputs and both mux outputs (on Metal4) leave at the right edge, and the
clock inputs and DAC code lines at the bottom edge. The bias line's cascode gate LINEG, which only
the DAC's reference takes, runs on Metal4 one track above the DAC's bias route over the top of the
DAC and has its pin on the top edge, above the buffer's bias riser.

Every transistor row is one multi-finger PCell whose fingers may belong to different devices, with
a tied-off dummy finger at each end. The gates of one device are joined by a poly tab and a Metal1
bar above or below the row, and each net's strips by Via1 to a Metal2 bar across the active.

- Clock buffer: each output load is two 4 um halves in a 2x2 cross, so CK's and CKB's loads share
  one centroid (DR7). The output pair runs P N N P P N N P and the limiter P P N N N N P P, each with
  its source bar between its two drain bars, and the CK and CKB trunks between the loads mirror each
  other. The first-stage pair is two small mirrored rows (P N | N P). The two 103 fF MIM capacitors
  lie over the tail rows.
- Trim DAC: the 144 unit sources (4/1) form one array of six rows of twelve drain pairs, with a row
  of dummies above and below. Every thermometer cell has two pairs mirrored about the centre column
  in each of four rows symmetric about the array centre, so each cell's centroid is at the centre;
  the binary cells sit in the middle and the diode's 17 units are spread over the corners and the
  middle. Cascodes, switches, inverters and the sign pair are in slices above their code lines.
  The reference sits above the array: one 4/1 bias unit and the two 4 um fingers of its LINEG cascode
  in an nmos row by the left edge, and the PMOS mirror's 20 fingers in one row above it, in pairs
  sharing a drain (D D M D D D D M D D), so XPM's centroid is the row's. Both ports, NBIAS and LINEG,
  leave the DAC's left edge on Metal2.
- Mux: the data pairs run AP AP AN AN AN AN AP AP (and the same for B) in two mirrored rows, so YP
  and YN each get two strips of each row. The select pair runs CK CK CKB CKB CKB CKB CK CK, so SA and
  SB have two strips each, its tail bar lies between the SA and SB bars, and both clocks are
  contacted above the row and leave side by side.
- Clock trunk: CK and CKB run side by side on Metal3 at 1.2 um pitch between two VSS shields, from
  the buffer's outputs at the middle height to taps at mirrored heights on MAIN and POST, so both
  muxes see the same length and the same neighbours.
- Trim nodes: the DAC's outputs run to the first stage's loads the same way, side by side between
  VSS shields and cut to the same length, away from the bias line.
- Ties: ptap rows under every group and at the cell edges (LU.a and LU.b, 20 um), ntap1 (1 um) over
  each NWell.
- Supplies: VSS is a Metal4 rail along the bottom, a 2.4 um Metal5 strap into the muxes' shared VSS
  row and 2 um Metal3 straps into the buffer's two VSS bands. VDDMUX joins the two mux VDD rows with
  a 3 um Metal5 strap; VDDCLK joins the buffer's and the DAC's VDD rows with 2 um of Metal4. In
  the lane at typical the muxes draw 2.7 mA and the buffer with its DAC 4.3 mA (sign-off run before the
  DAC's reference was rebuilt, which adds about 0.1 mA to VDDCLK).

Checks
------

``signoff run signoff/clkmux.toml`` runs the kit's DRC deck (no violation), Magic's extraction and
netgen (111 devices and 33 ports match, in the port order of circuits/clkmux.spice, parallel fingers
merged), the same match on the folded netlist below, and the trim bench on that netlist at the four
corners (row trim_range_42_drawn, at most 5 ps). It ends in SIGNOFF PASS. A run of the same bench on
Magic's own netlist (before the folded one was signed off, on the same layout) gave 0.11, 0.09,
0.31 and 0.73 ps at typical, slow, cold and fast. The fault
missing-contact (tests/faults/missing_contact.patch) drops the Via1 on one strip of the select pair
in the layout script, and LVS fails on it. The slice's fault dac-sign reverses the DAC's sign pair
in the schematic and the layout together, so that the drawn block still matches and the model row
calibration_time catches it.

Wiring
------

Magic's extraction (``signoff extract signoff/clkmux.toml clkmux``) gives 861 fF of wiring
capacitance in all (``clkmux.wiring_fF`` of ``signoff run signoff/clkmux.toml``) and a block of
8,740 um2 (``clkmux.area_um2``, about 118 by 74 um, 7,688 um2 before the DAC's reference was rebuilt). The nets that the schematic carried
estimates for:

.. list-table::
   :header-rows: 1

   * - Net
     - Schematic estimate (fF)
     - Extracted (fF)
     - Largest parts
   * - CK
     - 15
     - 29.9
     - 12.4 to CKB, 7.2 to VSS, 6.0 to the output stage's tail
   * - CKB
     - 15
     - 30.0
     - 12.4 to CK, 7.2 to VSS, 5.6 to the output stage's tail
   * - DACP
     - 5
     - 21.5
     - 9.0 to VSS, 4.8 to DACN, 2.0 to the DAC's MAG node
   * - DACN
     - 5
     - 22.0
     - 9.0 to VSS, 4.8 to DACP, 2.0 to the DAC's MAG node

The clock nets carry twice the estimate, and 12.4 fF of it is between CK and CKB, which the side by
side routing asks for. The trim nodes carry about 17 fF more than estimated next to 103 fF of MIM,
which slows the first stage's pole and, with the clock's heavier load, made the trim law about a
quarter steeper (doc/failures.rst, Drawn clkmux). The first drawing left DACN 1.6 fF above DACP (its
bus ran beside a VSS band, its channel line beside the bias line); the two are now within 0.5 fF. The limiter outputs still differ by 0.9 fF (9.0 against 8.1 fF) and the muxes' source
nodes by 0.7 fF (11.5 against 10.8 fF).

Against the schematic
---------------------

The table sets the slice's figures with clkmux extracted beside the same figures with its schematic,
at slow unless it says otherwise. The schematic column is from the sign-off run of the tree before
the drawing, which had a 25 uA DAC reference and read the code tables one slot after each step. The
extracted column is from the clean-clone sign-off run of 569e52b (``signoff run signoff/tx.toml``).
The same comparison for the trimmed and untrimmed even/odd of the 20 mismatch samples is in
doc/dccmc.rst (Twenty samples at typical).

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - clkmux extracted
     - Bench
   * - far-end eye height (mV)
     - 137.7
     - 134.7
     - lane
   * - far-end eye width (UI)
     - 0.85
     - 0.86
     - lane
   * - even/odd at the main mux output (ps)
     - 2.4
     - 5.4
     - lane
   * - CK 20-80 % at the mux clock pins, slower edge (ps)
     - 169 (measured afterwards on that run's waveform)
     - 180
     - lane
   * - energy at typical (pJ/bit)
     - 15.82
     - 15.80
     - lane
   * - largest trim step (ps)
     - 3.29
     - 4.50
     - trim

The clock nets' doubled wiring (Wiring, above) slows CK by about 10 ps, and the trim nodes' extra
17 fF made the trim law about a quarter steeper. The DAC's reference went from 25 to 23 uA to keep
the step under 5 ps. Since then the reference has become a bias unit at the line's Vds and the slow
step reads 3.54 ps (Duty trim code law, Gain against temperature). The drawn stage-2 loads and select pairs kept the trimmed even/odd where the
schematic had it.

Folded netlist
--------------

Magic writes one line a finger, 635 lines for 111 schematic devices, and the benches took
about 2.5 times as long on it. ``python3 -m slotdriver.pex`` folds the fingers that share nets, model, width
and length into one line with m (181 lines), keeps every capacitor, averages the junction areas and
keeps pre_layout=0. Both configurations simulate this netlist (``extracted``), after sign-off's LVS
has matched it to the schematic; ``make extract`` blanks that key (``-D folded=``) to have Magic's
own netlist written first. On the 42 % trim bench's coarse run at typical (every 16th code, 10 ps
steps) the folded netlist ran in 57 CPU seconds against 152 and gave the same even/odd within 1.2 ps
at every code (0.3 ps near the null).
