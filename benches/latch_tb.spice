latch testbench: CMOS-input and CML-input retiming latches at 1.25 GHz, lane loads
.param duty=0.5 edge=50p period=800p
.param ramp={edge/0.6}

* supplies and bias
VLAT1 VDDL1 0 {vdd}
VLAT2 VDDL2 0 {vdd}
VLD VDDLD 0 {vdd}
IREF VDDLD NBIAS 100u
XBD NBIAS NBIAS 0 0 sg13_lv_nmos w=4u l=1u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* CML clock through 50 ohm
VCKP CKS 0 PULSE({vdd-0.6} {vdd} 100p {ramp} {ramp} {duty*period-ramp} {period})
VCKN CKBS 0 PULSE({vdd} {vdd-0.6} 100p {ramp} {ramp} {duty*period-ramp} {period})
RCKP CKS CK 50
RCKN CKBS CKB 50

* CMOS data at 1.25 Gb/s through 50 ohm, changing 300 ps after CK rises as E does in the lane
VDP DPS 0 PULSE(0 {vdd} {400p+period} 60p 60p {period-60p} {2*period})
VDN DNS 0 PULSE({vdd} 0 {400p+period} 60p 60p {period-60p} {2*period})
RDP DPS DP 50
RDN DNS DN 50
* estimated wire load
CWDP DP 0 10f
* estimated wire load
CWDN DN 0 10f

* latch 2 takes CMOS data while CK is low, latch 3 takes its output while CK is high
XL2 DP DN CKB CK L2P L2N NBIAS VDDL1 0 latchcml
XL3 L2P L2N CK CKB L3P L3N NBIAS VDDL2 0 latchcml

* next stages: a main mux on latch 3 and a post-latch-like pair on latch 2
XMUX L2P L2N L3P L3N CK CKB YP YN NBIAS VDDLD 0 mux2cml
XL5 L2P L2N CK CKB L5P L5N NBIAS VDDLD 0 latchcml
* estimated wire load
CWL2P L2P 0 5f
* estimated wire load
CWL2N L2N 0 5f
* estimated wire load
CWL3P L3P 0 8f
* estimated wire load
CWL3N L3N 0 8f
* predriver input, estimated
CYP YP 0 20f
* predriver input, estimated
CYN YN 0 20f

.save v(ck) v(ckb) v(dp) v(dn) v(l2p) v(l2n) v(l3p) v(l3n) i(vlat1) i(vlat2) v(xl2.tail) v(xl3.tail)
.tran 5p 16n
.control
run
let ckd = v(ck) - v(ckb)
let dd = v(dp) - v(dn)
let q2 = v(l2p) - v(l2n)
let q3 = v(l3p) - v(l3n)
meas tran supply2 avg i(vlat1) from=8n to=16n
meas tran supply3 avg i(vlat2) from=8n to=16n
meas tran l2_high max v(l2p) from=8n to=16n
meas tran l2_low min v(l2p) from=8n to=16n
meas tran l3_high max v(l3p) from=8n to=16n
meas tran l3_low min v(l3p) from=8n to=16n
meas tran tail2_min min v(xl2.tail) from=8n to=16n
meas tran tail3_min min v(xl3.tail) from=8n to=16n
meas tran tail2_avg avg v(xl2.tail) from=8n to=16n
meas tran ck_fall when ckd=0 fall=1 td=10n
meas tran q2_edge when q2=0 cross=1 td=10n
meas tran ck_rise when ckd=0 rise=1 td=$&q2_edge
meas tran q3_edge when q3=0 cross=1 td=$&ck_rise
meas tran d_edge when dd=0 cross=1 td=9.5n
let latch2_ma = -supply2*1e3
let latch3_ma = -supply3*1e3
let swing2 = l2_high - l2_low
let swing3 = l3_high - l3_low
let ck_to_q2_ps = (q2_edge - ck_fall)*1e12
let ck_to_q3_ps = (q3_edge - ck_rise)*1e12
print latch2_ma latch3_ma swing2 swing3 tail2_min tail2_avg tail3_min ck_to_q2_ps ck_to_q3_ps
print d_edge ck_fall q2_edge ck_rise q3_edge
.endc
.end
