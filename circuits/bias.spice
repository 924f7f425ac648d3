* NBIAS gate line for every CML tail
.subckt bias IREF NBIAS VDD VSS

* reference diode
* the slice's unit device, 4u/1u at 100 uA
XMref IREF IREF VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* copy of the reference, same device
XMcopy PMIR IREF VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* PMOS mirror, 1:3
* 16u/0.3u puts Vsg near NBIAS at 100 uA (0.60 V typical), so the copy and the output see about the Vds of the devices they copy. Longer or wider PMOS sit 0.1 to 0.3 V higher here.
XMpdiode PMIR PMIR VDD VDD sg13_lv_pmos w=16u l=0.3u ng=1 m=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u
* three of them for 300 uA
XMpout NBIAS PMIR VDD VDD sg13_lv_pmos w=16u l=0.3u ng=1 m=3 as=4.8p ad=4.8p ps=32.6u pd=32.6u

* line diode
* Three units at 300 uA give the reference's Vgs at a third of its impedance. A single 100 uA diode would take about 80 ns to charge the 12 pF of tail gates on the line.
XMline NBIAS NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=3 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* 2 pF decoupling against tail kickback
XCline NBIAS VSS cap_cmim w=36.5u l=36.5u

* start-up boost
* The sense pair compares NBIAS with the reference gate, which settles within a nanosecond. While NBIAS sits more than about 20 mV low the pull-up wins, HOLD is high and the boost PMOS charges the line. Once settled the sense side carries 6/5 of the pull-up current, so HOLD sits near VSS and the boost is off.
* 5 of 0.5u/4u, about 30 uA, a ratio set by count alone
XMreplica RSENSE IREF VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=5 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* 6 of the same
XMsense HOLD NBIAS VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=6 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* 1:1 mirror of the replica current
XMrdiode RSENSE RSENSE VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMpullup HOLD RSENSE VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* weak 0.3u/0.5u NMOS sets a high threshold, so a settled HOLD (0.2 V) never turns the boost on
XMinvp BOOSTB HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMinvn BOOSTB HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* 2u/0.13u gives about 1 mA while on, so the line slews in under 10 ns
XMboost NBIAS BOOSTB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

.ends bias
