* CML latch, transparent while CKP is above CKN
.subckt latchcml DP DN CKP CKN QP QN NBIAS VDD VSS

* tail
* 6x bias unit: 0.6 mA, 0.6 V swing over 1 kohm at best-case rppd
XMT tail NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=6 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* clock pair
* Wide so that the stacked Vgs leaves the tail 0.27 V at the cold corner; 4 fingers share inner diffusions
XMC1 track CKPG tail VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=3.6p ad=2.4p ps=25.8u pd=17.2u
* matches the track device
XMC2 hold CKNG tail VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=3.6p ad=2.4p ps=25.8u pd=17.2u

* clock gate delay
* 2.2 kohm with the clock pair's gate delays the latch 55 to 60 ps behind CK, so a final mux input
* changes only after the select pair has handed over. With CK's 140 ps edge at slow, a deselected
* input that moved at clock-to-output shifted the mux crossing by up to 16 ps with the next bit.
XRCP CKP CKPG VSS rppd w=0.5u l=4u b=0 m=1
* matched to XRCP
XRCN CKN CKNG VSS rppd w=0.5u l=4u b=0 m=1

* input pair
* low Vgs at 0.6 mA for headroom, about 15 fF a side to the driver; 4 fingers share inner diffusions
XMD1 QN DP track VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1 as=2.7p ad=1.8p ps=19.8u pd=13.2u
* matches XMD1
XMD2 QP DN track VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1 as=2.7p ad=1.8p ps=19.8u pd=13.2u

* regenerative pair
* 10 um: the latch before this one opens on the edge on which this one closes, and its new bit arrives
* about 100 ps after CK crosses with fast devices hot. A 6 um pair let the held level fall to 0.1 to 0.25 V
* and latch 4 took the next bit (retime bench); 10 um holds it above 0.5 V. 2 fingers share the drain
XMX1 QN QP hold VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1 as=3.0p ad=1.5p ps=21.2u pd=10.6u
* matches XMX1
XMX2 QP QN hold VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1 as=3.0p ad=1.5p ps=21.2u pd=10.6u

* loads
* 1.0 kohm best case, 1.11 kohm typical
XRP VDD QP VSS rppd w=1u l=4u b=0 m=1
* matches XRP
XRN VDD QN VSS rppd w=1u l=4u b=0 m=1
.ends
