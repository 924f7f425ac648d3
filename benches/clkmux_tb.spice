clkmux testbench: bench clock at three duties, static main data, lane loads
.param duty=0.42 edge=50p code=65
.param period=800p ramp={edge/0.6}
.param polarity={code>127.5 ? 1 : 0}
.param mag={code>127.5 ? code-128 : min(128-code, 127)}
.param therm={floor(mag/16)} bin={mag-16*floor(mag/16)}

* supplies and bias
VCLK VDDCLK 0 {vdd}
VMUX VDDMUX 0 {vdd}
VLD VDDLD 0 {vdd}
IIREF 0 IREFS 100u
RIREF IREFS IREF 50
XBIAS IREF NBIAS LINEG VDDLD 0 bias

* bench clock through 50 ohm
VCKP CKPS 0 PULSE({vdd-0.6} {vdd} 100p {ramp} {ramp} {duty*period-ramp} {period})
VCKN CKNS 0 PULSE({vdd} {vdd-0.6} 100p {ramp} {ramp} {duty*period-ramp} {period})
RCKP CKPS CKP 50
RCKN CKNS CKN 50

* trim code as static levels
VT0 DCCT0 0 {therm>0 ? vdd : 0}
VT1 DCCT1 0 {therm>1 ? vdd : 0}
VT2 DCCT2 0 {therm>2 ? vdd : 0}
VT3 DCCT3 0 {therm>3 ? vdd : 0}
VT4 DCCT4 0 {therm>4 ? vdd : 0}
VT5 DCCT5 0 {therm>5 ? vdd : 0}
VT6 DCCT6 0 {therm>6 ? vdd : 0}
VB0 DCCB0 0 {floor(bin/1)-2*floor(bin/2)>0.5 ? vdd : 0}
VB1 DCCB1 0 {floor(bin/2)-2*floor(bin/4)>0.5 ? vdd : 0}
VB2 DCCB2 0 {floor(bin/4)-2*floor(bin/8)>0.5 ? vdd : 0}
VB3 DCCB3 0 {floor(bin/8)>0.5 ? vdd : 0}
VSG SIGN 0 {polarity>0.5 ? vdd : 0}

* main mux data A=1, B=0 and post A=0, B=1 through 50 ohm
VMH MH 0 {vdd}
VML ML 0 {vdd-0.6}
RMAP MH MAP 50
RMAN ML MAN 50
RMBP ML MBP 50
RMBN MH MBN 50
RPAP ML PAP 50
RPAN MH PAN 50
RPBP MH PBP 50
RPBN ML PBN 50

XDUT CKP CKN DCCT0 DCCT1 DCCT2 DCCT3 DCCT4 DCCT5 DCCT6 DCCB0 DCCB1 DCCB2 DCCB3 SIGN
+ MAP MAN MBP MBN PAP PAN PBP PBN MAINP MAINN POSTP POSTN CK CKB NBIAS LINEG VDDCLK VDDMUX 0 clkmux

* the predriver as the muxes' load, its outputs on the driver's gate load
XPRE MAINP MAINN POSTP POSTN MOP MON POP PON NBIAS VDDLD 0 predriver
CMOP MOP 0 300f
CMON MON 0 300f
CPOP POP 0 80f
CPON PON 0 80f
* estimated wire load, mux to predriver
CWM1 MAINP 0 20f
CWM2 MAINN 0 20f
CWP1 POSTP 0 20f
CWP2 POSTN 0 20f

* clock loads outside the block: the five retiming latches, clocked as in the lane, and the divider
XL1 MH ML CKB CK L1P L1N NBIAS VDDLD 0 latchcml
XL2 MH ML CKB CK L2P L2N NBIAS VDDLD 0 latchcml
XL3 MH ML CK CKB L3P L3N NBIAS VDDLD 0 latchcml
XL4 MH ML CKB CK L4P L4N NBIAS VDDLD 0 latchcml
XL5 MH ML CK CKB L5P L5N NBIAS VDDLD 0 latchcml
XDIV CK CKB D625 D625B NBIAS VDDLD 0 div2cml
* dutysense input
XDS1 0 CK 0 0 sg13_lv_nmos w=1u l=0.5u m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDS2 0 CKB 0 0 sg13_lv_nmos w=1u l=0.5u m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* estimated wire load, lane clock net
CWK1 CK 0 30f
CWK2 CKB 0 30f

.control
set filetype=binary
tran 1p 12n 0 2p
let vmain = v(mainp)-v(mainn)
let vck = v(ck)-v(ckb)
let vdac = v(xdut.dacp)-v(xdut.dacn)
write clkmux_tb.raw vmain vck vdac v(ck) v(ckb) v(mainp) v(mainn) v(postp) v(postn) v(xdut.dacp) v(xdut.dacn) i(vclk) i(vmux)
meas tran rise1 when vmain=0 rise=11
meas tran fall1 when vmain=0 fall=11
meas tran rise2 when vmain=0 rise=12
let evenodd_ps = 1e12*((fall1-rise1)-(rise2-fall1))
print evenodd_ps
meas tran clk_ma avg i(vclk) from=7.2n to=12n
meas tran mux_ma avg i(vmux) from=7.2n to=12n
let clk_supply_ma = -1e3*clk_ma
let mux_supply_ma = -1e3*mux_ma
print clk_supply_ma mux_supply_ma
meas tran ck_high max v(ck) from=7.2n to=12n
meas tran ck_low min v(ck) from=7.2n to=12n
meas tran ckb_high max v(ckb) from=7.2n to=12n
meas tran ckb_low min v(ckb) from=7.2n to=12n
meas tran main_high max v(mainp) from=7.2n to=12n
meas tran main_low min v(mainp) from=7.2n to=12n
.endc
