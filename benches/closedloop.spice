closedloop: tx_logic tracking the transistor clkmux through dutysense from a loaded code, 42 % bench clock

* The logic comes from closedloop_cosim.vvp in the run folder, which slotdriver.run or
* slotdriver.closedloop compiles with the start code, the threshold code and the data word.
.param duty=0.42 period=800p edge=50p
.param ramp={edge/0.6}

* block supplies, shared as on the trim bench
VBIAS VDDBIAS 0 {vdd}
VCLK VDDCLK 0 {vdd}
VMUX VDDMUX 0 {vdd}
VDIV VDDDIV 0 {vdd}
VLAT VDDLAT 0 {vdd}
VPRE VDDPRE 0 {vdd}
VC2C VDDC2C 0 {vdd}
VDVC VDDDVC 0 {vdd}
VTREE VDDTREE 0 {vdd}
VLOG VDDLOG 0 {vdd}

* reference current through 50 ohm, on from the operating point
IIREF 0 IREFS 100u
RIREF IREFS IREF 50

* bench clock through 50 ohm
VCKP CKPS 0 PULSE({vdd-0.6} {vdd} 1n {ramp} {ramp} {duty*period-ramp} {period})
VCKN CKNS 0 PULSE({vdd} {vdd-0.6} 1n {ramp} {ramp} {duty*period-ramp} {period})
RCKP CKPS CKP 50
RCKN CKNS CKN 50

* reset through 50 ohm, released at 12 ns
VRST RSTS 0 PWL(0 {vdd} 12n {vdd} 12.1n 0)
RRST RSTS RST 50

* The kit draws each device's mismatch in instance order, so the trim bench's instances come first
* and in its order, and a seed gives these blocks the values of bench dccmc's code tables. The driver
* and pads that follow the predriver there are left out, and the blocks below take their draws.
XBIAS IREF NBIAS LINEG VDDBIAS 0 bias
XCLKMUX CKP CKN DCCT0 DCCT1 DCCT2 DCCT3 DCCT4 DCCT5 DCCT6 DCCB0 DCCB1 DCCB2 DCCB3 SIGN
+ MAP MAN MBP MBN PAP PAN PBP PBN MAINP MAINN POSTP POSTN CK CKB NBIAS LINEG VDDCLK VDDMUX 0 clkmux
XSENSE CK CKB CHOP WCLK TSIGN TMAG0 TMAG1 TMAG2 TMAG3 CMP NBIAS VDDLAT 0 dutysense
XDIV CK CKB D625 D625B NBIAS VDDDIV 0 div2cml
XLAT1 E EB CKB CK MAP MAN NBIAS VDDLAT 0 latchcml
XLAT2 O OB CKB CK L2P L2N NBIAS VDDLAT 0 latchcml
XLAT3 L2P L2N CK CKB MBP MBN NBIAS VDDLAT 0 latchcml
XLAT4 MBP MBN CKB CK PAP PAN NBIAS VDDLAT 0 latchcml
XLAT5 MAP MAN CK CKB PBP PBN NBIAS VDDLAT 0 latchcml
XPRE MAINP MAINN POSTP POSTN MOP MON POP PON NBIAS VDDPRE 0 predriver

* divider chain and serialiser tree
XC2C D625 D625B CK625 CK625B NBIAS VDDC2C 0 cml2cmos
XDVC CK625 RST CK312 CK312B VDDDVC 0 div2cmos
XM84A SER0 SER4 CK312 S0 S0B VDDTREE 0 mux2cmos
XM84B SER2 SER6 CK312 S1 S1B VDDTREE 0 mux2cmos
XM84C SER1 SER5 CK312 S2 S2B VDDTREE 0 mux2cmos
XM84D SER3 SER7 CK312 S3 S3B VDDTREE 0 mux2cmos
XM42E S0 S1 CK625 E EB VDDTREE 0 mux2cmos
XM42O S2 S3 CK625 O OB VDDTREE 0 mux2cmos

* logic input on CMP, as on the comparator's offset bench
XCMPP CMPL CMP VDDLOG VDDLOG sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XCMPN CMPL CMP 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* estimated wire loads, as in the lane
CWCK CK 0 40f
CWCKB CKB 0 40f
CWD625 D625 0 8f
CWD625B D625B 0 8f
CWCK625 CK625 0 15f
CWCK312 CK312 0 15f
CWSER0 SER0 0 10f
CWSER1 SER1 0 10f
CWSER2 SER2 0 10f
CWSER3 SER3 0 10f
CWSER4 SER4 0 10f
CWSER5 SER5 0 10f
CWSER6 SER6 0 10f
CWSER7 SER7 0 10f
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
CWPAP PAP 0 5f
CWPAN PAN 0 5f
CWPBP PBP 0 5f
CWPBN PBN 0 5f
CWL2P L2P 0 5f
CWL2N L2N 0 5f
CWMAINP MAINP 0 20f
CWMAINN MAINN 0 20f
CWPOSTP POSTP 0 20f
CWPOSTN POSTN 0 20f
CWMOP MOP 0 40f
CWMON MON 0 40f
CWPOP POP 0 30f
CWPON PON 0 30f
CWCMP CMP 0 5f
CWNBIAS NBIAS 0 50f
CWLINEG LINEG 0 20f
* threshold trim lines, a short run from the logic's edge to dutysense
CWTSIGN TSIGN 0 5f
CWTMAG0 TMAG0 0 5f
CWTMAG1 TMAG1 0 5f
CWTMAG2 TMAG2 0 5f
CWTMAG3 TMAG3 0 5f

* tx_logic in d_cosim; the wrapper writes the tracking registers after reset
ALOGIC_IN [CK312 RST CMP] [DCK312 DRST DCMP] LOGIC_ADC
ALOGIC [DCK312 DRST DCMP] [DSER0 DSER1 DSER2 DSER3 DSER4 DSER5 DSER6 DSER7 DWCLK DSIGN
+ DDCCT0 DDCCT1 DDCCT2 DDCCT3 DDCCT4 DDCCT5 DDCCT6 DDCCB0 DDCCB1 DDCCB2 DDCCB3 DCHOP
+ DTSIGN DTMAG0 DTMAG1 DTMAG2 DTMAG3
+ DDONE DFAIL DCODE7 DCODE6 DCODE5 DCODE4 DCODE3 DCODE2 DCODE1 DCODE0] LOGIC_SIM
ALOGIC_OUT [DSER0 DSER1 DSER2 DSER3 DSER4 DSER5 DSER6 DSER7 DWCLK DSIGN
+ DDCCT0 DDCCT1 DDCCT2 DDCCT3 DDCCT4 DDCCT5 DDCCT6 DDCCB0 DDCCB1 DDCCB2 DDCCB3 DCHOP
+ DTSIGN DTMAG0 DTMAG1 DTMAG2 DTMAG3
+ DDONE DFAIL DCODE7 DCODE6 DCODE5 DCODE4 DCODE3 DCODE2 DCODE1 DCODE0]
+ [SER0 SER1 SER2 SER3 SER4 SER5 SER6 SER7 WCLK SIGN
+ DCCT0 DCCT1 DCCT2 DCCT3 DCCT4 DCCT5 DCCT6 DCCB0 DCCB1 DCCB2 DCCB3 CHOP
+ TSIGN TMAG0 TMAG1 TMAG2 TMAG3
+ DONE FAIL CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] LOGIC_DAC

* Both thresholds sit at vdd/2 because an unknown level would reach Icarus as x, and 0-x-1 clocks a
* flop twice. Every bridge delay is 1 ps, so that the wrapper's delay is the only clock-to-output.
.model LOGIC_ADC adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model LOGIC_SIM d_cosim simulation="ivlng" sim_args=["./closedloop_cosim.vvp"] delay=1p
.model LOGIC_DAC dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=80p t_fall=80p

* the lane's options; 450 word clocks after reset, and only the 50 ps output grid written
.options method=gear reltol=1e-3 interp
.control
set filetype=binary
save v(done) v(fail) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(wclk) v(rst)
+ v(chop) v(cmp) v(sign) v(dcct0) v(tsign) v(tmag0) v(tmag1) v(tmag2) v(tmag3) v(ck312) v(e) v(o)
+ v(xsense.inp) v(xsense.inn)
* DCC_FAIL after the load means tracking gave up, and the rest of the run would tell nothing
stop when v(fail) > 0.5
tran 50p 2892n 0 10p
write closedloop.raw v(done) v(fail) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(wclk) v(rst) v(chop) v(cmp) v(sign) v(dcct0) v(tsign) v(tmag0) v(tmag1) v(tmag2) v(tmag3) v(ck312) v(e) v(o)
+ v(xsense.inp) v(xsense.inn)
rusage everything
.endc
.end
