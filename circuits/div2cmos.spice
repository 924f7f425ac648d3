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

* reset NOR
* series pair at twice the NMOS width, for even edges on a light internal node
XPR1 norp RST VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
* as XPR1
XPR2 qi slave norp VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
* a quarter of the series PMOS width
XNR1 qi slave VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XNR1
XNR2 qi RST VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

* complement, also the toggle input and the slave keeper
* drives the master, the keeper, the Q buffer and the QB pin
XPQB QB qi VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
* half the PMOS width
XNQB QB qi VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u

* output buffer
* about 65 fF of CK312 net: four 8:4 cells, the logic and the wire
XPQ Q QB VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
* half the PMOS width
XNQ Q QB VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u
.ends
