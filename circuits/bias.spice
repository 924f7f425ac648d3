* NBIAS gate line for every CML tail
.subckt bias IREF NBIAS VDD VSS

* reference diode
XMref IREF IREF VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* copy of the reference into the PMOS mirror
XMcopy PMIR IREF VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* PMOS mirror, 1:3
* 16u/0.3u keeps Vsg near NBIAS at 100 uA (0.60 V typical), so the copy and the output see about the Vds of the devices they copy. Longer or wider PMOS here sit 0.1 to 0.3 V higher.
XMpdiode PMIR PMIR VDD VDD sg13_lv_pmos w=16u l=0.3u ng=1 m=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u
XMpout NBIAS PMIR VDD VDD sg13_lv_pmos w=16u l=0.3u ng=1 m=3 as=4.8p ad=4.8p ps=32.6u pd=32.6u

* NBIAS diode
* Three units at 300 uA give the same Vgs as the reference and a third of its impedance, because the line carries about 12 pF of tail gates.
XMline NBIAS NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=3 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* line decoupling, 2 pF
XCline NBIAS VSS cap_cmim w=36.5u l=36.5u

* start-up boost
* The sense pair compares NBIAS with the reference gate, which settles in about a nanosecond. While NBIAS sits more than about 20 mV low the pull-up wins, HOLD is high and the boost PMOS charges the line. Settled, the sense side carries 6/5 of the pull-up current, so HOLD sits near VSS and the boost is off.
XMreplica RSENSE IREF VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=5 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMsense HOLD NBIAS VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=6 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMrdiode RSENSE RSENSE VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMpullup HOLD RSENSE VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* high threshold, so a settled HOLD never turns the boost on
XMinvp BOOSTB HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMinvn BOOSTB HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* about 1 mA while on, so the line slews in a few ns
XMboost NBIAS BOOSTB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

.ends bias
