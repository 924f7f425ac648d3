* sign-magnitude offset current DAC for the clock buffer's first stage
.subckt dccdac DCCT0 DCCT1 DCCT2 DCCT3 DCCT4 DCCT5 DCCT6 DCCB0 DCCB1 DCCB2 DCCB3 SIGN OUTP OUTN NBIAS VDD VSS

* reference for the LSB line
* a quarter bias unit: 25 uA
XREF PREF NBIAS VSS VSS sg13_lv_nmos w=1u l=1u m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* 4 um PMOS diode: about 0.2 V overdrive at 25 uA
XPD PREF PREF VDD VDD sg13_lv_pmos w=4u l=1u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* matched to XPD: 25 uA into the LSB diode
XPM NLSB PREF VDD VDD sg13_lv_pmos w=4u l=1u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* 11 units share 25 uA, so one unit on NLSB sinks 2.3 uA (one LSB, about 2.4 ps at typical)
XND NLSB NLSB VSS VSS sg13_lv_nmos w=4u l=1u m=11 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* thermometer cells
* 16 units each: 16 LSB
XT0 CT0 NLSB VSS VSS sg13_lv_nmos w=4u l=1u m=16 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* small switch: 37 uA at most, keeps the summing node light
XS0 MAG DCCT0 CT0 VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* as XT0
XT1 CT1 NLSB VSS VSS sg13_lv_nmos w=4u l=1u m=16 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* as XS0
XS1 MAG DCCT1 CT1 VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* as XT0
XT2 CT2 NLSB VSS VSS sg13_lv_nmos w=4u l=1u m=16 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* as XS0
XS2 MAG DCCT2 CT2 VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* as XT0
XT3 CT3 NLSB VSS VSS sg13_lv_nmos w=4u l=1u m=16 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* as XS0
XS3 MAG DCCT3 CT3 VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* as XT0
XT4 CT4 NLSB VSS VSS sg13_lv_nmos w=4u l=1u m=16 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* as XS0
XS4 MAG DCCT4 CT4 VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* as XT0
XT5 CT5 NLSB VSS VSS sg13_lv_nmos w=4u l=1u m=16 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* as XS0
XS5 MAG DCCT5 CT5 VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* as XT0
XT6 CT6 NLSB VSS VSS sg13_lv_nmos w=4u l=1u m=16 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* as XS0
XS6 MAG DCCT6 CT6 VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* binary cells
* 1 unit: 1 LSB
XB0 CB0 NLSB VSS VSS sg13_lv_nmos w=4u l=1u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* as XS0
XW0 MAG DCCB0 CB0 VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* 2 units: 2 LSB
XB1 CB1 NLSB VSS VSS sg13_lv_nmos w=4u l=1u m=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* as XS0
XW1 MAG DCCB1 CB1 VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* 4 units: 4 LSB
XB2 CB2 NLSB VSS VSS sg13_lv_nmos w=4u l=1u m=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* as XS0
XW2 MAG DCCB2 CB2 VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* 8 units: 8 LSB
XB3 CB3 NLSB VSS VSS sg13_lv_nmos w=4u l=1u m=8 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* as XS0
XW3 MAG DCCB3 CB3 VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* sign steering
* 2 um: 290 uA full scale at under 50 mV drop
XSP OUTP SIGN MAG VSS sg13_lv_nmos w=2u l=0.13u m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* matched to XSP
XSN OUTN SIGNB MAG VSS sg13_lv_nmos w=2u l=0.13u m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* minimum inverter for SIGNB, static
XIP SIGNB SIGN VDD VDD sg13_lv_pmos w=1u l=0.13u m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* minimum inverter for SIGNB, static
XIN SIGNB SIGN VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends
