* two-tap current-mode driver, 48 units of 0.29 mA
* POSTS0..POSTS3 enable the switched segments of 1, 2, 4 and 6 units; the logic decodes the post code k to
* segments whose sizes sum to exactly k
.subckt driver MP MN PP PN POSTS0 POSTS1 POSTS2 POSTS3 DRVEN TXP TXN NBIAS VDD VSS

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

* 13 switched units in four segments of 1, 2, 4 and 6 identical units
* Each segment is one instance, so its devices are evaluated once for all its units. The unit count goes in as
* the parameter units, which multiplies the m of every device inside. An instance m=N would not do: ngspice 45
* then replaces the m of the kit's devices (subcircuits themselves) by N, so a unit's tails would lose their 3.
* Code k enables segments whose sizes sum to exactly k (up to 7 in binary on 1, 2 and 4, from 8 on the 6-segment
* and k - 6 in binary), so each code step moves exactly one unit, as the 13 single units did.
* 1 unit: the least step, so every code from 0 to 13 is a sum of segments
XS0 POSTS0 MP MN PP PN TXP TXN NBIASEN VDD VSS driver_unit units=1
* 2 units: with the 1-unit segment, codes 0 to 3 in binary
XS1 POSTS1 MP MN PP PN TXP TXN NBIASEN VDD VSS driver_unit units=2
* 4 units: with the two above, codes 0 to 7 in binary
XS2 POSTS2 MP MN PP PN TXP TXN NBIASEN VDD VSS driver_unit units=4
* 6 units, not 8: 1 + 2 + 4 + 6 = 13 switched units, so codes 8 to 13 are this segment plus 2 to 7 in binary
XS3 POSTS3 MP MN PP PN TXP TXN NBIASEN VDD VSS driver_unit units=6
.ends driver

* one switched unit: EN high moves its current from the main pair to the post pair. A segment of N units is one
* instance with units=N, which multiplies the m of every device.
.subckt driver_unit EN MP MN PP PN TXP TXN NBIASEN VDD VSS units=1
* Each unit has its own main tail and post tail, and EN picks which one gets NBIAS, so both keep the fixed units' headroom.
* static inverter, minimum size
XIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m={units} as=0.3p ad=0.3p ps=2.6u pd=2.6u
* static inverter, minimum size
XIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m={units} as=0.15p ad=0.15p ps=1.6u pd=1.6u
* gate switch, no DC current
XGMN GM ENB NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m={units} as=0.3p ad=0.3p ps=2.6u pd=2.6u
* gate switch, no DC current
XGMP GM EN NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m={units} as=0.3p ad=0.3p ps=2.6u pd=2.6u
* only discharges one tail gate
XGMOFF GM EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m={units} as=0.15p ad=0.15p ps=1.6u pd=1.6u
* matched to XGMN
XGPN GP EN NBIASEN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m={units} as=0.3p ad=0.3p ps=2.6u pd=2.6u
* matched to XGMP
XGPP GP ENB NBIASEN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m={units} as=0.3p ad=0.3p ps=2.6u pd=2.6u
* matched to XGMOFF
XGPOFF GP ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m={units} as=0.15p ad=0.15p ps=1.6u pd=1.6u
* one unit, as XTF
XTM SM GM VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m={3*units} as=1.2p ad=1.2p ps=8.6u pd=8.6u
* unit switch, as XSFP
XSMP TXN MP SM VSS sg13_lv_nmos w=3u l=0.13u ng=1 m={units} as=0.9p ad=0.9p ps=6.6u pd=6.6u
* unit switch, as XSFP
XSMN TXP MN SM VSS sg13_lv_nmos w=3u l=0.13u ng=1 m={units} as=0.9p ad=0.9p ps=6.6u pd=6.6u
* one unit, as XTF
XTP SP GP VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m={3*units} as=1.2p ad=1.2p ps=8.6u pd=8.6u
* post pair crossed: PP high pulls TXP
* unit switch, as XSFP
XSPP TXP PP SP VSS sg13_lv_nmos w=3u l=0.13u ng=1 m={units} as=0.9p ad=0.9p ps=6.6u pd=6.6u
* unit switch, as XSFP
XSPN TXN PN SP VSS sg13_lv_nmos w=3u l=0.13u ng=1 m={units} as=0.9p ad=0.9p ps=6.6u pd=6.6u
.ends driver_unit
