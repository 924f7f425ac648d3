* sign-magnitude offset current DAC for the clock buffer's first stage
.subckt dccdac DCCT0 DCCT1 DCCT2 DCCT3 DCCT4 DCCT5 DCCT6 DCCB0 DCCB1 DCCB2 DCCB3 SIGN OUTP OUTN NBIAS LINEG VDD VSS

* reference for the LSB line
* One whole bias unit on NBIAS, its drain held at the line's own Vds by a cascode on the bias
* block's LINEG, so it carries the same 100 uA as a line unit at every corner. A 0.92 um device
* with its drain a PMOS diode drop below VDD drew 7 to 25 % more than a tail-like copy, and the
* trim gain doubled from cold to slow.
XREF REFX NBIAS VSS VSS sg13_lv_nmos w=4u l=1u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* 8u/1u, as the bias block's line cascodes
XREFC PREF LINEG REFX VSS sg13_lv_nmos w=8u l=1u m=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* PMOS diode, 16 fingers of 4u/1u at about 6 uA each. The low density keeps Vsd(sat) of the
* mirror near 0.16 V at cold, where NCAS leaves it only 0.2 V. The single 4 um pair ran out of Vds
* there and passed 89 % of the reference.
XPD PREF PREF VDD VDD sg13_lv_pmos w=4u l=1u m=16 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* 4 of the 16 fingers, 25 uA into the LSB diode. An LSB of 2.7 to 3.0e-3 of the first stage's tail
* keeps the 42 % null at fast with 3 sigma of mismatch and 4 sigma of offset inside 127 codes, and
* the largest step at slow near 3.5 ps.
XPM NCAS PREF VDD VDD sg13_lv_pmos w=4u l=1u m=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* cascode diode, 17 fingers of the 0.5 um unit cascode, so each cell's drain sits at NLSB. Every
* cascode is built from the same 0.5 um finger: one wide cascode per cell sat at another threshold
* than the binary cells' narrow ones, and each major carry stepped 1.32 LSB
XCD NCAS NCAS NLSB VSS sg13_lv_nmos w=0.5u l=0.13u m=17 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* 17 units share 25 uA, so one unit sinks about 1.45 uA at typical. With 12 units the full scale
* stopped the clock at code 255 with a 42 % clock at slow, and a stopped clock stops WCLK and the
* search with it.
XND NLSB NLSB VSS VSS sg13_lv_nmos w=4u l=1u m=17 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* The cells are cascoded and steered, so a code change moves neither their drains nor NLSB. With
* plain switched cells a code change kicked NLSB by 2 to 4 mV, and the line, a few pF on a
* subthreshold diode, took about 6 ns to recover.

* thermometer cells
* 16 units each: 16 LSB
XT0 CT0K NLSB VSS VSS sg13_lv_nmos w=4u l=1u m=16 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* cascode, 16 fingers of the 0.5 um unit
XKT0 CT0 NCAS CT0K VSS sg13_lv_nmos w=0.5u l=0.13u m=16 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* 2 um: a 37 uA cell keeps its cascode out of triode at the cold corner
XS0 MAG DCCT0 CT0 VSS sg13_lv_nmos w=2u l=0.13u m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* dump switch, as XS0
XDT0 VDD DCCT0B CT0 VSS sg13_lv_nmos w=2u l=0.13u m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* as XT0
XT1 CT1K NLSB VSS VSS sg13_lv_nmos w=4u l=1u m=16 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* as XKT0, 16 unit fingers
XKT1 CT1 NCAS CT1K VSS sg13_lv_nmos w=0.5u l=0.13u m=16 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* as XS0
XS1 MAG DCCT1 CT1 VSS sg13_lv_nmos w=2u l=0.13u m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* dump switch, as XS1
XDT1 VDD DCCT1B CT1 VSS sg13_lv_nmos w=2u l=0.13u m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* as XT0
XT2 CT2K NLSB VSS VSS sg13_lv_nmos w=4u l=1u m=16 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* as XKT0, 16 unit fingers
XKT2 CT2 NCAS CT2K VSS sg13_lv_nmos w=0.5u l=0.13u m=16 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* as XS0
XS2 MAG DCCT2 CT2 VSS sg13_lv_nmos w=2u l=0.13u m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* dump switch, as XS2
XDT2 VDD DCCT2B CT2 VSS sg13_lv_nmos w=2u l=0.13u m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* as XT0
XT3 CT3K NLSB VSS VSS sg13_lv_nmos w=4u l=1u m=16 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* as XKT0, 16 unit fingers
XKT3 CT3 NCAS CT3K VSS sg13_lv_nmos w=0.5u l=0.13u m=16 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* as XS0
XS3 MAG DCCT3 CT3 VSS sg13_lv_nmos w=2u l=0.13u m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* dump switch, as XS3
XDT3 VDD DCCT3B CT3 VSS sg13_lv_nmos w=2u l=0.13u m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* as XT0
XT4 CT4K NLSB VSS VSS sg13_lv_nmos w=4u l=1u m=16 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* as XKT0, 16 unit fingers
XKT4 CT4 NCAS CT4K VSS sg13_lv_nmos w=0.5u l=0.13u m=16 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* as XS0
XS4 MAG DCCT4 CT4 VSS sg13_lv_nmos w=2u l=0.13u m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* dump switch, as XS4
XDT4 VDD DCCT4B CT4 VSS sg13_lv_nmos w=2u l=0.13u m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* as XT0
XT5 CT5K NLSB VSS VSS sg13_lv_nmos w=4u l=1u m=16 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* as XKT0, 16 unit fingers
XKT5 CT5 NCAS CT5K VSS sg13_lv_nmos w=0.5u l=0.13u m=16 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* as XS0
XS5 MAG DCCT5 CT5 VSS sg13_lv_nmos w=2u l=0.13u m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* dump switch, as XS5
XDT5 VDD DCCT5B CT5 VSS sg13_lv_nmos w=2u l=0.13u m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* as XT0
XT6 CT6K NLSB VSS VSS sg13_lv_nmos w=4u l=1u m=16 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* as XKT0, 16 unit fingers
XKT6 CT6 NCAS CT6K VSS sg13_lv_nmos w=0.5u l=0.13u m=16 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* as XS0
XS6 MAG DCCT6 CT6 VSS sg13_lv_nmos w=2u l=0.13u m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* dump switch, as XS6
XDT6 VDD DCCT6B CT6 VSS sg13_lv_nmos w=2u l=0.13u m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* binary cells
* 1 unit: 1 LSB
XB0 CB0K NLSB VSS VSS sg13_lv_nmos w=4u l=1u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* cascode, one 0.5 um unit finger
XKB0 CB0 NCAS CB0K VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* small switch, light summing node
XW0 MAG DCCB0 CB0 VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* dump switch, as XW0
XDB0 VDD DCCB0B CB0 VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* 2 units: 2 LSB
XB1 CB1K NLSB VSS VSS sg13_lv_nmos w=4u l=1u m=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* as XKB0, 2 unit fingers
XKB1 CB1 NCAS CB1K VSS sg13_lv_nmos w=0.5u l=0.13u m=2 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* as XW0
XW1 MAG DCCB1 CB1 VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* dump switch, as XW1
XDB1 VDD DCCB1B CB1 VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* 4 units: 4 LSB
XB2 CB2K NLSB VSS VSS sg13_lv_nmos w=4u l=1u m=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* as XKB0, 4 unit fingers
XKB2 CB2 NCAS CB2K VSS sg13_lv_nmos w=0.5u l=0.13u m=4 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* as XW0
XW2 MAG DCCB2 CB2 VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* dump switch, as XW2
XDB2 VDD DCCB2B CB2 VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* 8 units: 8 LSB
XB3 CB3K NLSB VSS VSS sg13_lv_nmos w=4u l=1u m=8 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* as XKB0, 8 unit fingers
XKB3 CB3 NCAS CB3K VSS sg13_lv_nmos w=0.5u l=0.13u m=8 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* 1 um for 18 uA
XW3 MAG DCCB3 CB3 VSS sg13_lv_nmos w=1u l=0.13u m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* dump switch, as XW3
XDB3 VDD DCCB3B CB3 VSS sg13_lv_nmos w=1u l=0.13u m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* dump switch gates
* minimum inverters, static
XIDCCT0P DCCT0B DCCT0 VDD VDD sg13_lv_pmos w=1u l=0.13u m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIDCCT0N DCCT0B DCCT0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIDCCT1P DCCT1B DCCT1 VDD VDD sg13_lv_pmos w=1u l=0.13u m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIDCCT1N DCCT1B DCCT1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIDCCT2P DCCT2B DCCT2 VDD VDD sg13_lv_pmos w=1u l=0.13u m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIDCCT2N DCCT2B DCCT2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIDCCT3P DCCT3B DCCT3 VDD VDD sg13_lv_pmos w=1u l=0.13u m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIDCCT3N DCCT3B DCCT3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIDCCT4P DCCT4B DCCT4 VDD VDD sg13_lv_pmos w=1u l=0.13u m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIDCCT4N DCCT4B DCCT4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIDCCT5P DCCT5B DCCT5 VDD VDD sg13_lv_pmos w=1u l=0.13u m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIDCCT5N DCCT5B DCCT5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIDCCT6P DCCT6B DCCT6 VDD VDD sg13_lv_pmos w=1u l=0.13u m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIDCCT6N DCCT6B DCCT6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIDCCB0P DCCB0B DCCB0 VDD VDD sg13_lv_pmos w=1u l=0.13u m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIDCCB0N DCCB0B DCCB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIDCCB1P DCCB1B DCCB1 VDD VDD sg13_lv_pmos w=1u l=0.13u m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIDCCB1N DCCB1B DCCB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIDCCB2P DCCB2B DCCB2 VDD VDD sg13_lv_pmos w=1u l=0.13u m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIDCCB2N DCCB2B DCCB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIDCCB3P DCCB3B DCCB3 VDD VDD sg13_lv_pmos w=1u l=0.13u m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIDCCB3N DCCB3B DCCB3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* sign steering
* 8 um: MAG stays near 0.5 V at full scale, so the cell cascodes stay saturated
XSP OUTP SIGN MAG VSS sg13_lv_nmos w=8u l=0.13u m=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* matched to XSP
XSN OUTN SIGNB MAG VSS sg13_lv_nmos w=8u l=0.13u m=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* minimum inverter for SIGNB, static
XIP SIGNB SIGN VDD VDD sg13_lv_pmos w=1u l=0.13u m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* minimum inverter for SIGNB, static
XIN SIGNB SIGN VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends
