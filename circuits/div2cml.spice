* CML divide-by-two, master and slave latches in a loop
.subckt div2cml CK CKB QP QN NBIAS VDD VSS

* master, transparent while CK is low
* 6x bias unit: 0.6 mA, 0.6 V swing over 1 kohm at best-case rppd
XMT mtail NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=6 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* same clock pair as the retiming latch, for the same headroom at cold; inner diffusions shared
XMC1 mtrack CKB mtail VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=3.6p ad=2.4p ps=25.8u pd=17.2u
* matches XMC1
XMC2 mhold CK mtail VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=3.6p ad=2.4p ps=25.8u pd=17.2u
* low Vgs at 0.6 mA for headroom; QN back into the true input inverts the loop
XMD1 MN QN mtrack VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1 as=2.7p ad=1.8p ps=19.8u pd=13.2u
* matches XMD1
XMD2 MP QP mtrack VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1 as=2.7p ad=1.8p ps=19.8u pd=13.2u
* loop gain about 3 at 0.3 mA a side
XMX1 MN MP mhold VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1 as=1.8p ad=0.9p ps=13.2u pd=6.6u
* matches XMX1
XMX2 MP MN mhold VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1 as=1.8p ad=0.9p ps=13.2u pd=6.6u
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
XSD1 QN MP strack VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1 as=2.7p ad=1.8p ps=19.8u pd=13.2u
* as XMD1
XSD2 QP MN strack VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1 as=2.7p ad=1.8p ps=19.8u pd=13.2u
* as XMX1
XSX1 QN QP shold VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1 as=1.8p ad=0.9p ps=13.2u pd=6.6u
* as XMX1
XSX2 QP QN shold VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1 as=1.8p ad=0.9p ps=13.2u pd=6.6u
* as XMRP
XSRP VDD QP VSS rppd w=1u l=4u b=0 m=1
* as XMRP
XSRN VDD QN VSS rppd w=1u l=4u b=0 m=1
.ends
