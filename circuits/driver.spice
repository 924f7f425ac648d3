* two-tap current-mode driver, 48 units of 0.29 mA
.subckt driver MP MN PP PN POSTT0 POSTT1 POSTT2 POSTT3 POSTT4 POSTT5 POSTT6 POSTT7 POSTT8 POSTT9 POSTT10 POSTT11 POSTT12 DRVEN TXP TXN NBIAS VDD VSS

* back-termination
* 50 ohm typ (0.18 sq of rppd plus heads), 20 um wide for the 14 mA peak
XRTP VDD TXP VSS rppd w=20u l=3.58u b=0 m=1
* matched to XRTP
XRTN VDD TXN VSS rppd w=20u l=3.58u b=0 m=1

* enable
* static inverter; DRVEN is static, so its load of switch gates needs no drive
XENP DRVENB DRVEN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* static inverter, minimum size
XENN DRVENB DRVEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* gate-line switch, 8 fingers of 10 um sharing inner diffusions
* Both devices sit near threshold with NBIAS at mid-rail, and 2 um ones took about 60 ns to charge the 5 pF of
* tail gates at start-up. 80 um settles them within 20 ns at typical and costs only a small static gate load.
XENGN NBIASEN DRVEN NBIAS VSS sg13_lv_nmos w=80u l=0.13u ng=8 m=1 as=15p ad=12p ps=103u pd=82.4u
* passes NBIAS where the NMOS is weak, sized as XENGN
XENGP NBIASEN DRVENB NBIAS VDD sg13_lv_pmos w=80u l=0.13u ng=8 m=1 as=15p ad=12p ps=103u pd=82.4u
* holds every tail gate low when disabled
XENOFF NBIASEN DRVENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* 35 fixed main units
* three bias units a unit: the bias line copies its current at this tail's Vds, so plain units give 0.29 mA
XTF SF NBIASEN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=105 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* 3 um a unit, in triode when on: leaves the tail 0.34 V at typical and 0.28 V at slow; wider costs predriver current
XSFP TXN MP SF VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=35 as=0.9p ad=0.9p ps=6.6u pd=6.6u
* matched to XSFP
XSFN TXP MN SF VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=35 as=0.9p ad=0.9p ps=6.6u pd=6.6u

* 13 switched units
XU0 POSTT0 MP MN PP PN TXP TXN NBIASEN VDD VSS driver_unit
XU1 POSTT1 MP MN PP PN TXP TXN NBIASEN VDD VSS driver_unit
XU2 POSTT2 MP MN PP PN TXP TXN NBIASEN VDD VSS driver_unit
XU3 POSTT3 MP MN PP PN TXP TXN NBIASEN VDD VSS driver_unit
XU4 POSTT4 MP MN PP PN TXP TXN NBIASEN VDD VSS driver_unit
XU5 POSTT5 MP MN PP PN TXP TXN NBIASEN VDD VSS driver_unit
XU6 POSTT6 MP MN PP PN TXP TXN NBIASEN VDD VSS driver_unit
XU7 POSTT7 MP MN PP PN TXP TXN NBIASEN VDD VSS driver_unit
XU8 POSTT8 MP MN PP PN TXP TXN NBIASEN VDD VSS driver_unit
XU9 POSTT9 MP MN PP PN TXP TXN NBIASEN VDD VSS driver_unit
XU10 POSTT10 MP MN PP PN TXP TXN NBIASEN VDD VSS driver_unit
XU11 POSTT11 MP MN PP PN TXP TXN NBIASEN VDD VSS driver_unit
XU12 POSTT12 MP MN PP PN TXP TXN NBIASEN VDD VSS driver_unit
.ends driver

* one switched unit: POSTT high moves its current from the main pair to the post pair
.subckt driver_unit POSTT MP MN PP PN TXP TXN NBIASEN VDD VSS
* Each unit has its own main tail and post tail, and POSTT picks which one gets NBIAS, so both keep the fixed units' headroom.
* static inverter, minimum size
XIP POSTTB POSTT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* static inverter, minimum size
XIN POSTTB POSTT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* gate switch, no DC current
XGMN GM POSTTB NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* gate switch, no DC current
XGMP GM POSTT NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* only discharges one tail gate
XGMOFF GM POSTT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* matched to XGMN
XGPN GP POSTT NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* matched to XGMP
XGPP GP POSTTB NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* matched to XGMOFF
XGPOFF GP POSTTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* one unit, as XTF
XTM SM GM VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=3 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* unit switch, as XSFP
XSMP TXN MP SM VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
* unit switch, as XSFP
XSMN TXP MN SM VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
* one unit, as XTF
XTP SP GP VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=3 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* post pair crossed: PP high pulls TXP
* unit switch, as XSFP
XSPP TXP PP SP VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
* unit switch, as XSFP
XSPN TXN PN SP VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
.ends driver_unit
