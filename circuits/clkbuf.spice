* half-rate clock buffer, slow first stage for the duty trim
.subckt clkbuf CKP CKN DACP DACN CK CKB NBIAS VDD VSS

* first stage loads and pole
* 815 ohm typ (3 sq plus heads): 0.6 mA gives 0.46 V, leaving room for the trim offset
XR1P VDD DACP VSS rppd w=2u l=6u b=0 m=1
* matched to XR1P
XR1N VDD DACN VSS rppd w=2u l=6u b=0 m=1
* 13.5 fF: the second stage's gates give most of the 120 fF that sets tau near 100 ps
XC1P DACP VDD cap_cmim w=3u l=3u
* matched to XC1P
XC1N DACN VDD cap_cmim w=3u l=3u

* first stage pair
* 4 um: steers all of 0.6 mA with the 0.6 V bench clock
XI1P DACN CKP S1 VSS sg13_lv_nmos w=4u l=0.13u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* matched to XI1P
XI1N DACP CKN S1 VSS sg13_lv_nmos w=4u l=0.13u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* 6 units: 0.6 mA
XT1 S1 NBIAS VSS VSS sg13_lv_nmos w=4u l=1u m=6 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* second stage loads
* 204 ohm typ on 48 um2 each for 1 % matching, 0.6 V at best-case sheet
XR2P VDD CK VSS rppd w=8u l=6u b=0 m=1
* matched to XR2P
XR2N VDD CKB VSS rppd w=8u l=6u b=0 m=1

* second stage pair, sixteen fingers, inner strips shared
* 48 um: low overdrive for gain on the slow first-stage edge, its gates are most of the pole capacitance
XI2P CKB DACP S2 VSS sg13_lv_nmos w=48u l=0.13u ng=16 m=1 as=8.1p ad=7.2p ps=59.4u pd=52.8u
* matched to XI2P
XI2N CK DACN S2 VSS sg13_lv_nmos w=48u l=0.13u ng=16 m=1 as=8.1p ad=7.2p ps=59.4u pd=52.8u
* 35 units: 3.2 mA once the mirror's headroom loss is taken
XT2 S2 NBIAS VSS VSS sg13_lv_nmos w=4u l=1u m=35 as=1.2p ad=1.2p ps=8.6u pd=8.6u
.ends
