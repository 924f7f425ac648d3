mux2cmos testbench: 8:4 and 4:2 stages with the CMOS /2, one marked bit, retiming latch loads
.param edge=50p

* supplies
VTREE VDDTREE 0 {vdd}
VDVC VDDDVC 0 {vdd}
VLD VDDLD 0 {vdd}
IREF VDDLD NBIAS 100u
XBD NBIAS NBIAS 0 0 sg13_lv_nmos w=4u l=1u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* CK625 as cml2cmos delivers it, through 50 ohm; rising edges at 0.125 ns + k 1.6 ns
VCK CKS 0 PULSE(0 {vdd} 100p {edge/0.6} {edge/0.6} {800p-edge/0.6} 1.6n)
RCK CKS CK625 50
* reset released at 3 ns, so CK312 first rises on the CK625 edge at 3.325 ns
VRST RSTS 0 PWL(0 {vdd} 3n {vdd} 3.1n 0)
RRST RSTS RST 50

XDVC CK625 RST CK312 CK312B VDDDVC 0 div2cmos

* SER0 high in every other word, launched 0.3 ns after CK312 rises (about 3.6 ns); the other bits low
VS0 SER0S 0 PULSE(0 {vdd} 3.9n {edge/0.6} {edge/0.6} {3.2n-edge/0.6} 6.4n)
RS0 SER0S SER0 50

XM84A SER0 0 CK312 S0 S0B VDDTREE 0 mux2cmos
XM84B 0 0 CK312 S1 S1B VDDTREE 0 mux2cmos
XM84C 0 0 CK312 S2 S2B VDDTREE 0 mux2cmos
XM84D 0 0 CK312 S3 S3B VDDTREE 0 mux2cmos
XM42E S0 S1 CK625 E EB VDDTREE 0 mux2cmos
XM42O S2 S3 CK625 O OB VDDTREE 0 mux2cmos

* retiming latch input pairs, clocked by a static CML level
VCKH CKH 0 {vdd}
VCKL CKL 0 {vdd-0.6}
XL1 E EB CKH CKL Q1P Q1N NBIAS VDDLD 0 latchcml
XL2 O OB CKH CKL Q2P Q2N NBIAS VDDLD 0 latchcml

* estimated wire loads, as in the lane
CW625 CK625 0 15f
CW312 CK312 0 15f
CWSER SER0 0 10f
CWS0 S0 0 5f
CWS1 S1 0 5f
CWS2 S2 0 5f
CWS3 S3 0 5f
CWE E 0 10f
CWEB EB 0 10f
CWO O 0 10f
CWOB OB 0 10f

.save v(ck625) v(ck312) v(s0) v(e) v(eb) v(o) v(vddtree) v(xm42e.clkn) i(vtree) i(vdvc)
.tran 5p 30n
.control
run
let half = v(vddtree)/2
let ckc = v(ck625) - half
let s0c = v(s0) - half
let ec = v(e) - v(eb)
let clknc = v(xm42e.clkn) - half
meas tran tree_supply avg i(vtree) from=10.125n to=29.325n
meas tran dvc_supply avg i(vdvc) from=10.125n to=29.325n
meas tran e_rise when ec=0 rise=1 td=10n
meas tran e_fall when ec=0 fall=1 td=$&e_rise
meas tran e_rise2 when ec=0 rise=1 td=$&e_fall
let before_e = e_rise - 0.4e-9
meas tran ck_before when ckc=0 rise=1 td=$&before_e
meas tran o_max max v(o) from=10n to=30n
meas tran s0_rise when s0c=0 rise=1 td=10n
let before_s0 = s0_rise - 0.6e-9
meas tran ck_s0 when ckc=0 rise=1 td=$&before_s0
meas tran clkn_s0 when clknc=0 fall=1 td=$&ck_s0
let tree_ma = -tree_supply*1e3
let dvc_ma = -dvc_supply*1e3
let e_width_ps = (e_fall - e_rise)*1e12
let e_repeat_ns = (e_rise2 - e_rise)*1e9
let clock_to_e_ps = (e_rise - ck_before)*1e12
let s0_after_ck625_ps = (s0_rise - ck_s0)*1e12
let hold_42_ps = (s0_rise - clkn_s0)*1e12
print tree_ma dvc_ma e_width_ps e_repeat_ns clock_to_e_ps o_max s0_after_ck625_ps hold_42_ps
.endc
.end
