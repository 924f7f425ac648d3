* CML to CMOS clock converter
.subckt cml2cmos INP INN OUT OUTB NBIAS VDD VSS

* amplifier
* 4x bias unit: 0.4 mA
XMT tail NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* steers all of 0.4 mA with the 0.6 V swing of div2cml
XM1 mirror INP tail VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* matches XM1
XM2 amp INN tail VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* diode of the mirror load, 0.4 mA at moderate Vgs
XP1 mirror mirror VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* matches XP1
XP2 amp mirror VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* first inverter
* amp swings nearly rail to rail, so a balanced inverter keeps the duty
XP3 inv1 amp VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1 as=0.72p ad=0.72p ps=5.4u pd=5.4u
* half the PMOS width
XN3 inv1 amp VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 as=0.36p ad=0.36p ps=3u pd=3u

* true output
* about 45 fF: the CMOS /2, both 4:2 cells and the wire
XP4 OUT inv1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 m=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
* balanced against XP4
XN4 OUT inv1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u

* complement output
* minimum-size stage
XP5 inv2 inv1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* balanced against XP5
XN5 inv2 inv1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* drives its pin only, about 15 fF
XP6 OUTB inv2 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
* half the PMOS width
XN6 OUTB inv2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
.ends
