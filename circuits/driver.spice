* two-tap current-mode driver, 48 units of 0.29 mA
.subckt driver MP MN PP PN POSTT0 POSTT1 POSTT2 POSTT3 POSTT4 POSTT5 POSTT6 POSTT7 POSTT8 POSTT9 POSTT10 POSTT11 POSTT12 DRVEN TXP TXN NBIAS VDD VSS

* back-termination
* 50 ohm typ (0.18 sq of rppd plus heads), 20 um wide for the 14 mA peak
XRTP VDD TXP VSS rppd w=20u l=3.58u b=0 m=1
* matched to XRTP
XRTN VDD TXN VSS rppd w=20u l=3.58u b=0 m=1

* enable
* static inverter, minimum size
XENP DRVENB DRVEN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* static inverter, minimum size
XENN DRVENB DRVEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* gate-line switch, carries no DC current
XENGN NBIASEN DRVEN NBIAS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* passes NBIAS where the NMOS is weak
XENGP NBIASEN DRVENB NBIAS VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* holds every tail gate low when disabled
XENOFF NBIASEN DRVENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* 35 fixed main units
* three reference devices a unit; 4.2 um rather than 4 um gives 0.29 mA at the 0.34 V Vds it sees
XTF SF NBIASEN VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=105 as=1.26p ad=1.26p ps=9u pd=9u
* 3 um a unit, in triode when on: leaves the tail 0.34 V at typical and 0.28 V at slow; wider costs predriver current
XSFP TXN MP SF VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=35 as=0.9p ad=0.9p ps=6.6u pd=6.6u
* matched to XSFP
XSFN TXP MN SF VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=35 as=0.9p ad=0.9p ps=6.6u pd=6.6u

* switched unit 0
* Each unit has its own main tail and post tail, and POSTT picks which one gets NBIAS, so both keep the fixed units' headroom.
* static inverter, minimum size
XI0P POSTTB0 POSTT0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* static inverter, minimum size
XI0N POSTTB0 POSTT0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* gate switch, no DC current
XGM0N GM0 POSTTB0 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* gate switch, no DC current
XGM0P GM0 POSTT0 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* only discharges one tail gate
XGM0OFF GM0 POSTT0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* matched to XGM0N
XGP0N GP0 POSTT0 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* matched to XGM0P
XGP0P GP0 POSTTB0 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* matched to XGM0OFF
XGP0OFF GP0 POSTTB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* one unit, as XTF
XTM0 SM0 GM0 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
* unit switch, as XSFP
XSM0P TXN MP SM0 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
* unit switch, as XSFP
XSM0N TXP MN SM0 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
* one unit, as XTF
XTP0 SP0 GP0 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
* post pair crossed: PP high pulls TXP
* unit switch, as XSFP
XSP0P TXP PP SP0 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
* unit switch, as XSFP
XSP0N TXN PN SP0 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u

* switched unit 1, devices as unit 0
XI1P POSTTB1 POSTT1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI1N POSTTB1 POSTT1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGM1N GM1 POSTTB1 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGM1P GM1 POSTT1 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGM1OFF GM1 POSTT1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGP1N GP1 POSTT1 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP1P GP1 POSTTB1 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP1OFF GP1 POSTTB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XTM1 SM1 GM1 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
XSM1P TXN MP SM1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XSM1N TXP MN SM1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XTP1 SP1 GP1 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
XSP1P TXP PP SP1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XSP1N TXN PN SP1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u

* switched unit 2, devices as unit 0
XI2P POSTTB2 POSTT2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI2N POSTTB2 POSTT2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGM2N GM2 POSTTB2 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGM2P GM2 POSTT2 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGM2OFF GM2 POSTT2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGP2N GP2 POSTT2 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP2P GP2 POSTTB2 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP2OFF GP2 POSTTB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XTM2 SM2 GM2 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
XSM2P TXN MP SM2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XSM2N TXP MN SM2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XTP2 SP2 GP2 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
XSP2P TXP PP SP2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XSP2N TXN PN SP2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u

* switched unit 3, devices as unit 0
XI3P POSTTB3 POSTT3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI3N POSTTB3 POSTT3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGM3N GM3 POSTTB3 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGM3P GM3 POSTT3 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGM3OFF GM3 POSTT3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGP3N GP3 POSTT3 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP3P GP3 POSTTB3 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP3OFF GP3 POSTTB3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XTM3 SM3 GM3 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
XSM3P TXN MP SM3 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XSM3N TXP MN SM3 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XTP3 SP3 GP3 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
XSP3P TXP PP SP3 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XSP3N TXN PN SP3 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u

* switched unit 4, devices as unit 0
XI4P POSTTB4 POSTT4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI4N POSTTB4 POSTT4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGM4N GM4 POSTTB4 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGM4P GM4 POSTT4 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGM4OFF GM4 POSTT4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGP4N GP4 POSTT4 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP4P GP4 POSTTB4 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP4OFF GP4 POSTTB4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XTM4 SM4 GM4 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
XSM4P TXN MP SM4 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XSM4N TXP MN SM4 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XTP4 SP4 GP4 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
XSP4P TXP PP SP4 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XSP4N TXN PN SP4 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u

* switched unit 5, devices as unit 0
XI5P POSTTB5 POSTT5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI5N POSTTB5 POSTT5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGM5N GM5 POSTTB5 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGM5P GM5 POSTT5 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGM5OFF GM5 POSTT5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGP5N GP5 POSTT5 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP5P GP5 POSTTB5 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP5OFF GP5 POSTTB5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XTM5 SM5 GM5 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
XSM5P TXN MP SM5 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XSM5N TXP MN SM5 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XTP5 SP5 GP5 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
XSP5P TXP PP SP5 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XSP5N TXN PN SP5 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u

* switched unit 6, devices as unit 0
XI6P POSTTB6 POSTT6 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI6N POSTTB6 POSTT6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGM6N GM6 POSTTB6 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGM6P GM6 POSTT6 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGM6OFF GM6 POSTT6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGP6N GP6 POSTT6 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP6P GP6 POSTTB6 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP6OFF GP6 POSTTB6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XTM6 SM6 GM6 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
XSM6P TXN MP SM6 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XSM6N TXP MN SM6 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XTP6 SP6 GP6 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
XSP6P TXP PP SP6 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XSP6N TXN PN SP6 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u

* switched unit 7, devices as unit 0
XI7P POSTTB7 POSTT7 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI7N POSTTB7 POSTT7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGM7N GM7 POSTTB7 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGM7P GM7 POSTT7 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGM7OFF GM7 POSTT7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGP7N GP7 POSTT7 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP7P GP7 POSTTB7 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP7OFF GP7 POSTTB7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XTM7 SM7 GM7 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
XSM7P TXN MP SM7 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XSM7N TXP MN SM7 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XTP7 SP7 GP7 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
XSP7P TXP PP SP7 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XSP7N TXN PN SP7 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u

* switched unit 8, devices as unit 0
XI8P POSTTB8 POSTT8 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI8N POSTTB8 POSTT8 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGM8N GM8 POSTTB8 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGM8P GM8 POSTT8 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGM8OFF GM8 POSTT8 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGP8N GP8 POSTT8 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP8P GP8 POSTTB8 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP8OFF GP8 POSTTB8 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XTM8 SM8 GM8 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
XSM8P TXN MP SM8 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XSM8N TXP MN SM8 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XTP8 SP8 GP8 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
XSP8P TXP PP SP8 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XSP8N TXN PN SP8 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u

* switched unit 9, devices as unit 0
XI9P POSTTB9 POSTT9 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI9N POSTTB9 POSTT9 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGM9N GM9 POSTTB9 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGM9P GM9 POSTT9 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGM9OFF GM9 POSTT9 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGP9N GP9 POSTT9 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP9P GP9 POSTTB9 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP9OFF GP9 POSTTB9 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XTM9 SM9 GM9 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
XSM9P TXN MP SM9 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XSM9N TXP MN SM9 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XTP9 SP9 GP9 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
XSP9P TXP PP SP9 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XSP9N TXN PN SP9 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u

* switched unit 10, devices as unit 0
XI10P POSTTB10 POSTT10 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI10N POSTTB10 POSTT10 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGM10N GM10 POSTTB10 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGM10P GM10 POSTT10 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGM10OFF GM10 POSTT10 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGP10N GP10 POSTT10 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP10P GP10 POSTTB10 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP10OFF GP10 POSTTB10 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XTM10 SM10 GM10 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
XSM10P TXN MP SM10 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XSM10N TXP MN SM10 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XTP10 SP10 GP10 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
XSP10P TXP PP SP10 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XSP10N TXN PN SP10 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u

* switched unit 11, devices as unit 0
XI11P POSTTB11 POSTT11 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI11N POSTTB11 POSTT11 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGM11N GM11 POSTTB11 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGM11P GM11 POSTT11 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGM11OFF GM11 POSTT11 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGP11N GP11 POSTT11 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP11P GP11 POSTTB11 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP11OFF GP11 POSTTB11 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XTM11 SM11 GM11 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
XSM11P TXN MP SM11 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XSM11N TXP MN SM11 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XTP11 SP11 GP11 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
XSP11P TXP PP SP11 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XSP11N TXN PN SP11 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u

* switched unit 12, devices as unit 0
XI12P POSTTB12 POSTT12 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI12N POSTTB12 POSTT12 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGM12N GM12 POSTTB12 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGM12P GM12 POSTT12 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGM12OFF GM12 POSTT12 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGP12N GP12 POSTT12 NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP12P GP12 POSTTB12 NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP12OFF GP12 POSTTB12 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XTM12 SM12 GM12 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
XSM12P TXN MP SM12 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XSM12N TXP MN SM12 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XTP12 SP12 GP12 VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 m=3 as=1.26p ad=1.26p ps=9u pd=9u
XSP12P TXP PP SP12 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XSP12N TXN PN SP12 VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
.ends driver
