div_chain testbench: CML /2, CML to CMOS converter and CMOS /2 at 1.25 GHz, lane loads
.param duty=0.42 edge=50p period=800p
.param ramp={edge/0.6}

* supplies and bias
VDIV VDDDIV 0 {vdd}
VC2C VDDC2C 0 {vdd}
VDVC VDDDVC 0 {vdd}
VTREE VDDTREE 0 {vdd}
VLD VDDLD 0 {vdd}
IREF VDDLD NBIAS 100u
XBD NBIAS NBIAS 0 0 sg13_lv_nmos w=4u l=1u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* CML clock at 42 % duty through 50 ohm, as clkbuf would deliver it untrimmed
VCKP CKS 0 PULSE({vdd-0.6} {vdd} 100p {ramp} {ramp} {duty*period-ramp} {period})
VCKN CKBS 0 PULSE({vdd} {vdd-0.6} 100p {ramp} {ramp} {duty*period-ramp} {period})
RCKP CKS CK 50
RCKN CKBS CKB 50

* reset released after 4 ns
VRST RSTS 0 PWL(0 {vdd} 4n {vdd} 4.1n 0)
RRST RSTS RST 50

XDIV CK CKB D625 D625B NBIAS VDDDIV 0 div2cml
XC2C D625 D625B CK625 CK625B NBIAS VDDC2C 0 cml2cmos
XDVC CK625 RST CK312 CK312B VDDDVC 0 div2cmos

* lane loads: two 4:2 cells on CK625, four 8:4 cells on CK312
XL42A 0 0 CK625 L1 L1B VDDTREE 0 mux2cmos
XL42B 0 0 CK625 L2 L2B VDDTREE 0 mux2cmos
XL84A 0 0 CK312 L3 L3B VDDTREE 0 mux2cmos
XL84B 0 0 CK312 L4 L4B VDDTREE 0 mux2cmos
XL84C 0 0 CK312 L5 L5B VDDTREE 0 mux2cmos
XL84D 0 0 CK312 L6 L6B VDDTREE 0 mux2cmos
* estimated wire load
CWD1 D625 0 8f
* estimated wire load
CWD2 D625B 0 8f
* estimated wire load
CW625 CK625 0 15f
* estimated wire load, CK312 net with the logic's clock pins
CW312 CK312 0 25f

.save v(ck) v(ckb) v(d625) v(d625b) v(ck625) v(ck312) i(vdiv) i(vc2c) i(vdvc) v(xdiv.mtail) v(vdddvc)
.tran 5p 60n
.control
run
let ckd = v(ck) - v(ckb)
let dd = v(d625) - v(d625b)
let c625 = v(ck625) - v(vdddvc)/2
let c312 = v(ck312) - v(vdddvc)/2
meas tran div_supply avg i(vdiv) from=20n to=60n
meas tran c2c_supply avg i(vc2c) from=20n to=60n
meas tran dvc_supply avg i(vdvc) from=20n to=60n
meas tran d625_high max v(d625) from=40n to=60n
meas tran d625_low min v(d625) from=40n to=60n
meas tran tail_low min v(xdiv.mtail) from=40n to=60n
meas tran r1 when dd=0 rise=20
meas tran r2 when dd=0 rise=30
meas tran c1 when c625=0 rise=20
meas tran c2 when c625=0 rise=30
meas tran cf when c625=0 fall=20
meas tran c3 when c625=0 rise=21
meas tran q1 when c312=0 rise=8
meas tran q2 when c312=0 rise=13
meas tran qf when c312=0 fall=8
meas tran q3 when c312=0 rise=9
let d625_mhz = 10/(r2-r1)/1e6
let d625_swing = d625_high - d625_low
let div_ma = -div_supply*1e3
let c2c_ma = -c2c_supply*1e3
let dvc_ma = -dvc_supply*1e3
let ck625_mhz = 10/(c2-c1)/1e6
let ck625_duty = (cf-c1)/(c3-c1)
let ck312_mhz = 5/(q2-q1)/1e6
let ck312_duty = (qf-q1)/(q3-q1)
print div_ma d625_mhz d625_high d625_swing tail_low c2c_ma ck625_mhz ck625_duty dvc_ma ck312_mhz ck312_duty
.endc
.end
