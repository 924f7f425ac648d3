* CML predriver, main and post buffers

.subckt predriver MIP MIN PIP PIN MOP MON POP PON NBIAS VDD VSS

* main buffer
* main load
XRMP VDD MOP VSS rppd w=4u l=3.17u b=0 m=1
* matched to XRMP
XRMN VDD MON VSS rppd w=4u l=3.17u b=0 m=1
* 4 fingers, inner drains shared
XIMP MON MIP SM VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=3.6p ad=2.4p ps=25.8u pd=17.2u
* matched to XIMP
XIMN MOP MIN SM VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=3.6p ad=2.4p ps=25.8u pd=17.2u
* 30 units of the bias diode
XTM SM NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=30 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* post buffer
* post load
XRPP VDD POP VSS rppd w=2u l=4.91u b=0 m=1
* matched to XRPP
XRPN VDD PON VSS rppd w=2u l=4.91u b=0 m=1
* 4 fingers, inner drains shared
XIPP PON PIP SP VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=3.6p ad=2.4p ps=25.8u pd=17.2u
* matched to XIPP
XIPN POP PIN SP VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=3.6p ad=2.4p ps=25.8u pd=17.2u
* 10 units of the bias diode
XTP SP NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=10 as=1.2p ad=1.2p ps=8.6u pd=8.6u

.ends predriver
