* CML divide-by-two, master and slave latches in a loop
.subckt div2cml CK CKB QP QN NBIAS VDD VSS

* master, transparent while CK is low
* 6x bias unit: 0.6 mA, 0.6 V swing over 1 kohm at best-case rppd
XMT mtail NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=6 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* same clock pair as the retiming latch, for the same headroom at cold; inner diffusions shared
XMC1 mtrack CKB mtail VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=3.6p ad=2.4p ps=25.8u pd=17.2u
* matches XMC1
XMC2 mhold CK mtail VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=3.6p ad=2.4p ps=25.8u pd=17.2u
* Wide for a low Vgs, so mtrack stays high enough for the clock's low level to cut off the idle clock device. A 12u pair at the slow corner lets both clock devices conduct in the balanced start-up state, and the loop idled at small swing for tens of ns. QN back into the true input inverts the loop
XMD1 MN QN mtrack VSS sg13_lv_nmos w=24u l=0.13u ng=8 m=1 as=4.5p ad=3.6p ps=33u pd=26.4u
* matches XMD1
XMD2 MP QP mtrack VSS sg13_lv_nmos w=24u l=0.13u ng=8 m=1 as=4.5p ad=3.6p ps=33u pd=26.4u
* 16u for fast regeneration out of the balanced start-up state, with its source kept high as for XMD1
XMX1 MN MP mhold VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=3.6p ad=2.4p ps=25.8u pd=17.2u
* matches XMX1
XMX2 MP MN mhold VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=3.6p ad=2.4p ps=25.8u pd=17.2u
* 1.0 kohm best case, 1.11 kohm typical
XMRP VDD MP VSS rppd w=1u l=4u b=0 m=1
* matches XMRP
XMRN VDD MN VSS rppd w=1u l=4u b=0 m=1

* slave, transparent while CK is high
* as XMT
XST stail NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=6 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* as XMC1
XSC1 strack CK stail VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=3.6p ad=2.4p ps=25.8u pd=17.2u
* as XMC1
XSC2 shold CKB stail VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=3.6p ad=2.4p ps=25.8u pd=17.2u
* as XMD1
XSD1 QN MP strack VSS sg13_lv_nmos w=24u l=0.13u ng=8 m=1 as=4.5p ad=3.6p ps=33u pd=26.4u
* as XMD1
XSD2 QP MN strack VSS sg13_lv_nmos w=24u l=0.13u ng=8 m=1 as=4.5p ad=3.6p ps=33u pd=26.4u
* as XMX1
XSX1 QN QP shold VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=3.6p ad=2.4p ps=25.8u pd=17.2u
* as XMX1
XSX2 QP QN shold VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=3.6p ad=2.4p ps=25.8u pd=17.2u
* as XMRP
XSRP VDD QP VSS rppd w=1u l=4u b=0 m=1
* as XMRP
XSRN VDD QN VSS rppd w=1u l=4u b=0 m=1
.ends
