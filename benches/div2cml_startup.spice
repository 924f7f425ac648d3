div2cml start-up testbench: real bias ramp and clock path, lane loads on CK and NBIAS
.param period=800p duty=0.42 ramp={50p/0.6}

* supplies
VBIAS VDDBIAS 0 {vdd}
VCLK VDDCLK 0 {vdd}
VMUX VDDMUX 0 {vdd}
VDIV VDDDIV 0 {vdd}
VC2C VDDC2C 0 {vdd}
VLAT VDDLAT 0 {vdd}

* reference current ramps up with the clock already running
iiref 0 irefs pwl(0 0 2n 100u)
riref irefs iref 50
xbias IREF NBIAS LINEG VDDBIAS 0 bias

* bench clock, 42 % duty, through 50 ohm
VCKP ckps 0 PULSE({vdd-0.6} {vdd} 1n {ramp} {ramp} {duty*period-ramp} {period})
VCKN ckns 0 PULSE({vdd} {vdd-0.6} 1n {ramp} {ramp} {duty*period-ramp} {period})
RCKP ckps ckp 50
RCKN ckns ckn 50

* trim code 128: SIGN high, magnitude zero
VSIGN SIGN 0 {vdd}
VDCC0 DLOW 0 0

* static CML levels for the mux and latch data inputs
VHI DHI 0 {vdd}
VLO DLO 0 {vdd-0.6}

xclkmux ckp ckn DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW SIGN
+ DHI DLO DLO DHI DHI DLO DLO DHI MAINP MAINN POSTP POSTN CK CKB NBIAS LINEG VDDCLK VDDMUX 0 clkmux

* the five retiming latches on CK, as in the lane
xlat1 DHI DLO CKB CK Q1P Q1N NBIAS VDDLAT 0 latchcml
xlat2 DLO DHI CKB CK Q2P Q2N NBIAS VDDLAT 0 latchcml
xlat3 DHI DLO CK CKB Q3P Q3N NBIAS VDDLAT 0 latchcml
xlat4 DLO DHI CKB CK Q4P Q4N NBIAS VDDLAT 0 latchcml
xlat5 DHI DLO CK CKB Q5P Q5N NBIAS VDDLAT 0 latchcml

* divider under test and its converter
XDIV CK CKB D625 D625B NBIAS VDDDIV 0 div2cml
XC2C D625 D625B CK625 CK625B NBIAS VDDC2C 0 cml2cmos

* rest of the lane on NBIAS: 200 tail units at 0.4 V drain
VNL NLOAD 0 0.4
XNL NLOAD NBIAS 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=200 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* estimated wire loads, as in the lane
CWCK CK 0 40f
CWCKB CKB 0 40f
CWD D625 0 8f
CWDB D625B 0 8f
CWNB NBIAS 0 50f
CWLG LINEG 0 20f

.options method=gear reltol=1e-3
.control
set filetype=binary
tran 5p 40n
write startup.raw v(ck) v(ckb) v(d625) v(d625b) v(nbias) v(ck625) i(vdiv)

* D625 between 20 and 25 ns must already run at 625 MHz and full swing
let dd = v(d625) - v(d625b)
meas tran dd_high max dd from=20n to=25n
meas tran dd_low min dd from=20n to=25n
meas tran r1 when dd=0 rise=1 from=20n to=25n
meas tran r3 when dd=0 rise=3 from=20n to=25n
meas tran div_supply avg i(vdiv) from=20n to=25n
let d625_mhz = 2/(r3-r1)/1e6
let d625_swing = (dd_high - dd_low)/2
let div_ma = -div_supply*1e3
print d625_mhz d625_swing div_ma
.endc
.end
