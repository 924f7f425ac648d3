* CML to CMOS clock converter
.subckt cml2cmos INP INN OUT OUTB NBIAS VDD VSS

* amplifier
* 3x bias unit: 0.3 mA
XMT tail NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=3 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* Narrow on purpose: the high Vgs pulls the source node and the low level of amp down to about 0.4 V
XM1 mirror INP tail VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* matches XM1
XM2 amp INN tail VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* diode of the mirror load, 0.3 mA at moderate Vgs
XP1 mirror mirror VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* matches XP1
XP2 amp mirror VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* threshold inverter
* Strong PMOS raises the trip point to the middle of the amp swing, which keeps the duty near 50 %
XP3 inv1 amp VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* weak against XP3
XN3 inv1 amp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* true output
* drives the CMOS /2 and both 4:2 cells
XP4 OUT inv1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
* balanced against XP4
XN4 OUT inv1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u

* complement output
* minimum-size stage
XP5 inv2 inv1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* balanced against XP5
XN5 inv2 inv1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* as XP4
XP6 OUTB inv2 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
* as XN4
XN6 OUTB inv2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
.ends
