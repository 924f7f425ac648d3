handoff testbench: clock buffer untrimmed with a 42 % clock, dividers, CMOS tree and retiming latches
* The 8:4 cell on S1 takes A=0, B=1, so S1 is the complement of S0 and E changes only when the 4:2 cell
* hands over to B. S2 and S3 are equal, so O changes only when it hands over to A. Between them the two
* streams cover both paths of the 4:2 cell.

.param duty=0.42 edge=50p period=800p
.param ramp={edge/0.6}

* supplies, one a block
VCLK VDDCLK 0 {vdd}
VMUX VDDMUX 0 {vdd}
VDIV VDDDIV 0 {vdd}
VC2C VDDC2C 0 {vdd}
VDVC VDDDVC 0 {vdd}
VTREE VDDTREE 0 {vdd}
VLAT VDDLAT 0 {vdd}
VPRE VDDPRE 0 {vdd}
VDRV VDDDRV 0 {vdd}
VPAD VDDPAD 0 {vdd}
VBIAS VDDBIAS 0 {vdd}

* reference current through 50 ohm, on in the operating point
IIREF 0 IREFS DC 100u
RIREF IREFS IREF 50
XBIAS IREF NBIAS LINEG VDDBIAS 0 bias

* bench clock through 50 ohm
VCKP CKPS 0 PULSE({vdd-0.6} {vdd} 100p {ramp} {ramp} {duty*period-ramp} {period})
VCKN CKNS 0 PULSE({vdd} {vdd-0.6} 100p {ramp} {ramp} {duty*period-ramp} {period})
RCKP CKPS CKP 50
RCKN CKNS CKN 50

* untrimmed code 128, post code 12 (segments of 2, 4 and 6), static data and driver enable, through 50 ohm
VSIGN SIGNS 0 {vdd}
RSIGN SIGNS SIGN 50
VHIGH HIGHS 0 {vdd}
RHIGH HIGHS HIGH 50
VPOST POSTONS 0 {vdd}
RPOST POSTONS POSTON 50
VDRVEN DRVENS 0 {vdd}
RDRVEN DRVENS DRVEN 50

* reset released early
VRST RSTS 0 PWL(0 {vdd} 2n {vdd} 2.1n 0)
RRST RSTS RST 50

* clock buffer and both final muxes
XCLK CKP CKN 0 0 0 0 0 0 0 0 0 0 0 SIGN MAP MAN MBP MBN PAP PAN PBP PBN MAINP MAINN POSTP POSTN CK CKB
+ NBIAS LINEG VDDCLK VDDMUX 0 clkmux

* clock division
XDIV CK CKB D625 D625B NBIAS VDDDIV 0 div2cml
XC2C D625 D625B CK625 CK625B NBIAS VDDC2C 0 cml2cmos
XDVC CK625 RST CK312 CK312B VDDDVC 0 div2cmos

* mux tree
XM84A HIGH 0 CK312 S0 S0B VDDTREE 0 mux2cmos
XM84B 0 HIGH CK312 S1 S1B VDDTREE 0 mux2cmos
XM84C HIGH 0 CK312 S2 S2B VDDTREE 0 mux2cmos
XM84D HIGH 0 CK312 S3 S3B VDDTREE 0 mux2cmos
XM42E S0 S1 CK625 E EB VDDTREE 0 mux2cmos
XM42O S2 S3 CK625 O OB VDDTREE 0 mux2cmos

* retiming latches
XLAT1 E EB CKB CK MAP MAN NBIAS VDDLAT 0 latchcml
XLAT2 O OB CKB CK L2P L2N NBIAS VDDLAT 0 latchcml
XLAT3 L2P L2N CK CKB MBP MBN NBIAS VDDLAT 0 latchcml
XLAT4 MBP MBN CKB CK PAP PAN NBIAS VDDLAT 0 latchcml
XLAT5 MAP MAN CK CKB PBP PBN NBIAS VDDLAT 0 latchcml

* predriver, driver and pads load both muxes as in the lane
XPRE MAINP MAINN POSTP POSTN MOP MON POP PON NBIAS VDDPRE 0 predriver
XDRV MOP MON POP PON 0 POSTON POSTON POSTON
+ DRVEN TXP TXN NBIAS VDDDRV 0 driver
XPADP PADP TXP VDDPAD 0 padesd
XPADN PADN TXN VDDPAD 0 padesd

* near-end load, floating centre
RLOAD PADP PADN 100
CLOADP PADP 0 200f
CLOADN PADN 0 200f

* estimated wire loads, as in the lane
CWNB NBIAS 0 50f
CWLG LINEG 0 20f
CWCK CK 0 40f
CWCKB CKB 0 40f
CWD1 D625 0 8f
CWD2 D625B 0 8f
CW625 CK625 0 15f
CW312 CK312 0 15f
CWS0 S0 0 5f
CWS1 S1 0 5f
CWS2 S2 0 5f
CWS3 S3 0 5f
CWE E 0 10f
CWEB EB 0 10f
CWO O 0 10f
CWOB OB 0 10f
CWMAP MAP 0 8f
CWMAN MAN 0 8f
CWMBP MBP 0 8f
CWMBN MBN 0 8f
CWL2P L2P 0 5f
CWL2N L2N 0 5f
CWPAP PAP 0 5f
CWPAN PAN 0 5f
CWPBP PBP 0 5f
CWPBN PBN 0 5f
CWMAINP MAINP 0 20f
CWMAINN MAINN 0 20f
CWPOSTP POSTP 0 20f
CWPOSTN POSTN 0 20f
CWMOP MOP 0 40f
CWMON MON 0 40f
CWPOP POP 0 30f
CWPON PON 0 30f
CWTXP TXP 0 20f
CWTXN TXN 0 20f

.save v(ck) v(ckb) v(e) v(eb) v(o) v(ob) v(ck625) v(vddtree)
* settled by 16 ns, then 10 clock periods: the tree's data repeats every CK625 period. The least
* setup and hold of this window are within 0.12 ps of those of a window at 40 ns at every corner.
.control
set filetype=binary
tran 10p 24n
write handoff.raw v(ck) v(ckb) v(e) v(eb) v(o) v(ob) v(ck625) v(vddtree)
rusage everything
.endc
.end
