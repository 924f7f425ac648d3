* static CMOS divide-by-two with reset
.subckt div2cmos CLK RST Q QB VDD VSS

* local clock phases
* small inverter, light load on the CK625 net
XPC1 clkn CLK VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* half the PMOS width for a centred trip point
XNC1 clkn CLK VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XPC1
XPC2 clkp clkn VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* as XNC1
XNC2 clkp clkn VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

* master, transparent while CLK is low
* transmission gate, small because it only drives one inverter gate
XNM1 QB clkn master VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XNM1
XPM1 QB clkp master VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XPC1
XPM2 masterb master VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* as XNC1
XNM2 masterb master VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* minimum keeper inverter
XPM3 masterf masterb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* as XPM3
XNM3 masterf masterb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* keeper gate, minimum
XNM4 masterf clkp master VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* as XNM4
XPM4 masterf clkn master VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* slave, transparent while CLK is high
* as XNM1
XNS1 masterb clkp slave VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XNM1
XPS1 masterb clkn slave VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XNM4
XNS4 QB clkn slave VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* as XNM4
XPS4 QB clkp slave VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* output NOR with reset
* series pair, wide enough to lift about 40 fF of CK312 net in 60 ps at typical
XPR1 norp RST VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* as XPR1
XPR2 Q slave norp VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* a third of the series PMOS width, balanced edges
XNR1 Q slave VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
* as XNR1
XNR2 Q RST VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u

* complement, also the toggle input and slave keeper
* drives both gates and the QB pin
XPQ QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* half the PMOS width
XNQ QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends
