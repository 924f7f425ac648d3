* NBIAS gate line for every CML tail
.subckt bias IREF NBIAS VDD VSS

* We set NBIAS so that a line unit carries its share of the copied reference at the Vds that the
* driver's tails see. The line units' drains are held by a cascode whose gate hangs a resistor drop
* below VDD, so their Vds falls with VDD and rises with the rppd sheet, as the driver's tail node does.
* A plain diode line ran at Vds = NBIAS, and the driver then drew 11.4 mA at slow against 13.8 at typical.

* reference, self-biased cascode
* 2 kohm typ (7.7 sq): 0.2 V over the cascode's gate, so the reference unit sits near 0.2 V of Vds
XR1 IREF REFG VSS rppd w=1u l=7.69u b=0 m=1
* as a unit: tracks the reference's Vgs, so the reference drain stays near 0.2 V at every corner
XMCR REFG IREF REFX VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* the slice's unit device, 4u/1u at 100 uA
XMref REFX REFG VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* copy into the PMOS mirror, 200 uA
* two units with the reference's cascode, so the copy sees the reference's Vds
XMCC PMIR IREF COPYX VSS sg13_lv_nmos w=4u l=1u ng=1 m=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* two units: twice the reference current charges the mirror's gates in a few ns at start-up
XMcopy COPYX REFG VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* PMOS mirror, 16 fingers of 2u/0.5u a 100 uA share
* Narrow half-micron fingers run at 0.57 V of Vsg at slow and lose about 3 % between the diode and the
* line's 0.35 V of Vsd. Wider fingers need more Vsg here, and 0.3 um ones lose about 6 %.
XMpdiode PMIR PMIR VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=32 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* twelve shares for the line, 1.2 mA
XMpout NBIAS PMIR VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=192 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* line cascode gate, a replica of the driver's output drop
* 3 kohm typ (11.5 sq) at 100 uA: puts the line units at 0.35 V of Vds at typical and 0.23 V at slow
XRA VDD LINEG VSS rppd w=1u l=11.54u b=0 m=1
* as XMCC
XMCA LINEG IREF LINEGX VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* as XMcopy, one unit
XMA LINEGX REFG VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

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
* 4u/0.13u: the line reaches its value about 20 ns after IREF at slow
XMboost NBIAS BOOSTB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

.ends bias
