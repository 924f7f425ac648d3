* static CMOS 2:1 serialiser cell
.subckt mux2cmos A B CLK Y YB VDD VSS

* local clock
* drives about 8 um of gate on the inner clock line
XPC1 clkn CLK VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
* half the PMOS width
XNC1 clkn CLK VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u

* master on A, transparent while CLK is low
* drives one inverter gate
XNA1 am clkn A VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XNA1
XPA1 am CLK A VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* drives the selector while CLK is high
XPA2 amb am VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
* half the PMOS width
XNA2 amb am VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* the YB selector input and the A keeper
XPA3 amq amb VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
* half the PMOS width
XNA3 amq amb VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* keeper gate, minimum
XNA4 am CLK amq VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* as XNA4
XPA4 am clkn amq VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* master on B, transparent while CLK is low
* as XNA1
XNB1 bm clkn B VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XNB1
XPB1 bm CLK B VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* only the slave gate behind it
XPB2 bmb bm VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* half the PMOS width
XNB2 bmb bm VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* minimum keeper inverter
XPB3 bmf bmb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* as XPB3
XNB3 bmf bmb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* as XNA4
XNB4 bm CLK bmf VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* as XNB4
XPB4 bm clkn bmf VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* slave on B, transparent while CLK is high
* as XNA1
XNB5 bslave CLK bmb VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XNB5
XPB5 bslave clkn bmb VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* as XPA2
XPB6 bq bslave VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
* as XNA2
XNB6 bq bslave VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* as XPA2
XPB7 bqb bq VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
* as XNA2
XNB7 bqb bq VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
* as XNA4
XNB8 bslave clkn bqb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* as XNB8
XPB8 bslave CLK bqb VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* YB selector input, one gate behind bqb so that a new B cannot reach the selector before its B side is off
XPB9 bqd bqb VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 as=0.48p ad=0.48p ps=3.8u pd=3.8u
* half the PMOS width
XNB9 bqd bqb VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u

* selectors, one for each output
* The A side acts as the slave of the A master, and the B side as the half-cycle latch behind the
* B flip-flop. Each input settles while its side is off, so the output never shows a runt.
* about 2 kohm into the output inverter gate
XNY1 selyn CLK amb VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 as=0.36p ad=0.36p ps=3u pd=3u
* as XNY1
XPY1 selyn clkn amb VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.36p ad=0.36p ps=3u pd=3u
* as XNY1
XNY2 selyn clkn bqb VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 as=0.36p ad=0.36p ps=3u pd=3u
* as XNY2
XPY2 selyn CLK bqb VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.36p ad=0.36p ps=3u pd=3u
* as XNY1
XNY3 selyp CLK amq VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 as=0.36p ad=0.36p ps=3u pd=3u
* as XNY3
XPY3 selyp clkn amq VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.36p ad=0.36p ps=3u pd=3u
* as XNY1
XNY4 selyp clkn bqd VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 as=0.36p ad=0.36p ps=3u pd=3u
* as XNY4
XPY4 selyp CLK bqd VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.36p ad=0.36p ps=3u pd=3u

* outputs
* one side of a CML input pair and its wire, about 25 fF
XPO1 Y selyn VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* half the PMOS width
XNO1 Y selyn VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* as XPO1
XPO2 YB selyp VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* as XNO1
XNO2 YB selyp VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends
