* static CMOS 2:1 serialiser cell
.subckt mux2cmos A B CLK Y YB VDD VSS

* local clock phases
* small inverter, light load on the clock net
XPC1 clkn CLK VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* half the PMOS width for a centred trip point
XNC1 clkn CLK VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XPC1
XPC2 clkp clkn VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* as XNC1
XNC2 clkp clkn VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

* select phases
* The select is two gates behind the flip-flop clock, so that it switches when the new bit is already at the selector.
* as XPC1
XPS1 seln clkp VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* as XNC1
XNS1 seln clkp VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XPC1
XPS2 selp seln VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* as XNC1
XNS2 selp seln VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

* flip-flop on A, master transparent while CLK is low
* transmission gate, drives one inverter gate
XNA1 am clkn A VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XNA1
XPA1 am clkp A VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XPC1
XPA2 amb am VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* as XNC1
XNA2 amb am VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* minimum keeper inverter
XPA3 amf amb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* as XPA3
XNA3 amf amb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* keeper gate, minimum
XNA4 am clkp amf VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* as XNA4
XPA4 am clkn amf VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* flip-flop on A, slave transparent while CLK is high
* as XNA1
XNA5 aslave clkp amb VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XNA5
XPA5 aslave clkn amb VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XPC1
XPA6 aq aslave VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* as XNC1
XNA6 aq aslave VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XPC1
XPA7 aqb aq VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* as XNC1
XNA7 aqb aq VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XNA4
XNA8 aslave clkn aqb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* as XNA8
XPA8 aslave clkp aqb VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* flip-flop on B, master transparent while CLK is low
* transmission gate, drives one inverter gate
XNB1 bm clkn B VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XNB1
XPB1 bm clkp B VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XPC1
XPB2 bmb bm VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* as XNC1
XNB2 bmb bm VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* minimum keeper inverter
XPB3 bmf bmb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* as XPB3
XNB3 bmf bmb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* keeper gate, minimum
XNB4 bm clkp bmf VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* as XNB4
XPB4 bm clkn bmf VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* flip-flop on B, slave transparent while CLK is high
* as XNB1
XNB5 bslave clkp bmb VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XNB5
XPB5 bslave clkn bmb VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XPC1
XPB6 bq bslave VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* as XNC1
XNB6 bq bslave VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XPC1
XPB7 bqb bq VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* as XNC1
XNB7 bqb bq VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XNB4
XNB8 bslave clkn bqb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* as XNB8
XPB8 bslave clkp bqb VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* half-cycle latch on B, transparent while CLK is low
* as XNA1
XNL1 bl clkn bq VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XNL1
XPL1 bl clkp bq VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XPC1
XPL2 blb bl VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* as XNC1
XNL2 blb bl VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XPC1
XPL3 blq blb VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* as XNC1
XNL3 blq blb VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XNA4
XNL4 bl clkp blq VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* as XNL4
XPL4 bl clkn blq VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* selectors, one for each output polarity
* as XNA1
XNY1 selyn selp aqb VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XNY1
XPY1 selyn seln aqb VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XNA1
XNY2 selyn seln blb VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XNY2
XPY2 selyn selp blb VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XNA1
XNY3 selyp selp aq VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XNY3
XPY3 selyp seln aq VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XNA1
XNY4 selyp seln blq VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XNY4
XPY4 selyp selp blq VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

* outputs
* drives one side of a CML input pair, about 15 fF, in 40 ps
XPO1 Y selyn VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* half the PMOS width
XNO1 Y selyn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* as XPO1
XPO2 YB selyp VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* as XNO1
XNO2 YB selyp VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends
