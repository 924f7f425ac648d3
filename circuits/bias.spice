* NBIAS gate line for every CML tail
.subckt bias IREF NBIAS LINEG VDD VSS

* We set NBIAS so that a line unit carries its share of the copied reference at the Vds that the
* driver's tails see. The line units' drains are held by a cascode whose gate hangs a resistor drop
* below VDD, so their Vds falls with VDD and rises with the rppd sheet, as the driver's tail node does.
* A plain diode line ran at Vds = NBIAS, and the driver then drew 11.4 mA at slow against 13.8 at typical.

* reference, low-voltage cascode
* The reference's gate is IREF, so the pin sits one Vgs above ground and the host's current source
* keeps about 0.5 V of compliance at slow. Every NMOS cascode takes its gate from LINEG, so the
* reference, its copies and the line units all run at the same Vds. LINEG sits at VDD until the
* replica draws current, so the cascodes are on from the start and no zero-current state exists.
* as XMCL, at the same current density
XMCR IREF LINEG REFX VSS sg13_lv_nmos w=8u l=1u ng=1 m=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* two units at 50 uA: a single unit at 100 uA runs out of saturation at 0.23 V of Vds at slow
XMref REFX IREF VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* copy into the PMOS mirror, 200 uA
* as XMCR, twice
XMCC PMIR LINEG COPYX VSS sg13_lv_nmos w=8u l=1u ng=1 m=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* four units of the reference: twice its current charges the mirror's gates in a few ns at start-up
XMcopy COPYX IREF VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* PMOS mirror, 16 fingers of 2u/0.5u a 100 uA share
* Narrow half-micron fingers run at 0.57 V of Vsg at slow and lose about 3 % between the diode and the
* line's 0.35 V of Vsd. Wider fingers need more Vsg here, and 0.3 um ones lose about 6 %.
XMpdiode PMIR PMIR VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=32 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* twelve shares for the line, 1.2 mA
XMpout NBIAS PMIR VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=192 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* line cascode gate, a replica of the driver's output drop
* LINEG is a port, so the trim DAC's reference copies a line unit with its cascode as well
* 3 kohm typ (11.5 sq) at 100 uA: puts the line units at 0.35 V of Vds at typical and 0.23 V at slow
XRA VDD LINEG VSS rppd w=1u l=11.54u b=0 m=1
* diode, as XMCR: the replica unit below it sits at the line units' Vds
XMCA LINEG LINEG LINEGX VSS sg13_lv_nmos w=8u l=1u ng=1 m=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* as XMref
XMA LINEGX IREF VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* line
* Twelve units at 1.2 mA settle the line's 19 pF of tail gates with a time constant of about 7 ns at
* slow, where the units sit at the knee and their gm is low. Six left 2.5 mV to settle at 45 ns.
XMline LINEX NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=12 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* 8u/1u a unit: stays saturated at slow and loads LINEG with only 1 pF
XMCL NBIAS LINEG LINEX VSS sg13_lv_nmos w=8u l=1u ng=1 m=12 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* 2 pF decoupling against tail kickback
XCline NBIAS VSS cap_cmim w=36.5u l=36.5u

* start-up boost
* The sense copies two line units, cascode included, against 28 of their 32 PMOS fingers. While the
* line carries less than 7/8 of its share, HOLD is high and the boost PMOS charges the line. The
* release point follows the line's own settled value at every corner.
* two units, as XMline
XMsense SENSEX NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* as XMCL
XMscas HOLD LINEG SENSEX VSS sg13_lv_nmos w=8u l=1u ng=1 m=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* 28 of 32 fingers: a 12 % margin, far above the fingers' mismatch
XMpullup HOLD PMIR VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=28 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* weak 0.3u/0.5u NMOS sets a high threshold, so a settled HOLD (0.3 to 0.4 V) never turns the boost on
XMinvp BOOSTB HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMinvn BOOSTB HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* 2u/0.13u: NBIAS is within 1 mV about 42 ns after IREF at slow. A stronger boost carries NBIAS
* far past its value at typical and fast and releases it further short at slow.
XMboost NBIAS BOOSTB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

.ends bias
