* half-rate clock buffer, slow first stage for the duty trim
.subckt clkbuf CKP CKN DACP DACN CK CKB NBIAS VDD VSS

* first stage loads and pole
* 711 ohm typ (2.6 sq plus heads): 0.5 mA gives 0.36 V. At slow, with the tail near its full 0.5 mA
* and the DAC at full scale on one side, 945 ohm pulled that side to 0.39 V and the clock stopped at
* code 255.
XR1P VDD DACP VSS rppd w=2u l=5.2u b=0 m=1
* matched to XR1P
XR1N VDD DACN VSS rppd w=2u l=5.2u b=0 m=1
* 103 fF: with the limiter's gates sets tau near 100 ps over 711 ohm
XC1P DACP VDD cap_cmim w=8.3u l=8.3u
* matched to XC1P
XC1N DACN VDD cap_cmim w=8.3u l=8.3u

* first stage pair
* 4 um: steers all of 0.5 mA with the 0.6 V bench clock
XI1P DACN CKP S1 VSS sg13_lv_nmos w=4u l=0.13u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* matched to XI1P
XI1N DACP CKN S1 VSS sg13_lv_nmos w=4u l=0.13u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* 5 units: 0.5 mA
XT1 S1 NBIAS VSS VSS sg13_lv_nmos w=4u l=1u m=5 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* limiter
* The trim offset leaves the weak phase of the first stage with about 0.25 V, too little to switch
* the output stage fully, and the duty sensor then reads the unequal clock levels as duty. This
* light stage restores the full swing and sharpens the edge.
* 685 ohm typ: 0.8 mA gives 0.55 V with a 45 ps pole on the output stage's gates
XRLP VDD LP VSS rppd w=2u l=5u b=0 m=1
* matched to XRLP
XRLN VDD LN VSS rppd w=2u l=5u b=0 m=1
* 16 um, four fingers, inner strips shared: switches fully on 0.25 V
XLP LN DACP SL VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=3.6p ad=2.4p ps=25.8u pd=17.2u
* matched to XLP
XLN LP DACN SL VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=3.6p ad=2.4p ps=25.8u pd=17.2u
* 8 units: 0.8 mA
XTL SL NBIAS VSS VSS sg13_lv_nmos w=4u l=1u m=8 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* output stage loads
* 236 ohm typ on 56 um2 each for 1 % matching, 0.6 V at best-case sheet
XR2P VDD CK VSS rppd w=8u l=7u b=0 m=1
* matched to XR2P
XR2N VDD CKB VSS rppd w=8u l=7u b=0 m=1

* output stage pair
* 32 um, eight fingers, inner strips shared: full steering of 2.7 mA on the limiter's swing
XI2P CKB LP S2 VSS sg13_lv_nmos w=32u l=0.13u ng=8 m=1 as=6p ad=4.8p ps=43u pd=34.4u
* matched to XI2P
XI2N CK LN S2 VSS sg13_lv_nmos w=32u l=0.13u ng=8 m=1 as=6p ad=4.8p ps=43u pd=34.4u
* 29 units: 2.7 mA once the mirror's headroom loss is taken
XT2 S2 NBIAS VSS VSS sg13_lv_nmos w=4u l=1u m=29 as=1.2p ad=1.2p ps=8.6u pd=8.6u
.ends
