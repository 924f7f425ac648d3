clkmux trim bench: code stepped every 2 ns, lane loads, bias block, 42 or 58 % bench clock

* Duty, edge, run length, trim code steps and E/O data come from the stimulus include. The
* committed one steps through every 16th code with a 42 % clock. slotdriver.trim writes its own.
.include benches/clkmux_trim_stimulus.spice
.param period=800p ramp={edge/0.6}

* block supplies, as in the lane but for dutysense and the pads
* These two draw almost no current on their own supplies, and their branch currents stopped ngspice
* with a time step too small at some code changes, so they share the latches' and the driver's.
VBIAS VDDBIAS 0 {vdd}
VCLK VDDCLK 0 {vdd}
VMUX VDDMUX 0 {vdd}
VDIV VDDDIV 0 {vdd}
VLAT VDDLAT 0 {vdd}
VPRE VDDPRE 0 {vdd}
VDRV VDDDRV 0 {vdd}

* reference current through 50 ohm, on from the operating point
IIREF 0 IREFS 100u
RIREF IREFS IREF 50
XBIAS IREF NBIAS LINEG VDDBIAS 0 bias

* bench clock through 50 ohm
VCKP CKPS 0 PULSE({vdd-0.6} {vdd} 1n {ramp} {ramp} {duty*period-ramp} {period})
VCKN CKNS 0 PULSE({vdd} {vdd-0.6} 1n {ramp} {ramp} {duty*period-ramp} {period})
RCKP CKPS CKP 50
RCKN CKNS CKN 50

* trim code lines through 50 ohm
RT0 DCCT0S DCCT0 50
RT1 DCCT1S DCCT1 50
RT2 DCCT2S DCCT2 50
RT3 DCCT3S DCCT3 50
RT4 DCCT4S DCCT4 50
RT5 DCCT5S DCCT5 50
RT6 DCCT6S DCCT6 50
RB0 DCCB0S DCCB0 50
RB1 DCCB1S DCCB1 50
RB2 DCCB2S DCCB2 50
RB3 DCCB3S DCCB3 50
RSG SIGNS SIGN 50

* E and O at CMOS levels through 50 ohm
RE ES E 50
REB EBS EB 50
RO OS O 50
ROB OBS OB 50

* register levels: sensor idle with CHOP low, driver on at post code 12 (segments of 2, 4 and 6)
VCHOP CHOP 0 0
* comparator threshold trim at zero
VTRIM TRIMZERO 0 0
VWCLK WCLK 0 0
VDRVEN DRVEN 0 {vdd}
VP0 POSTS0 0 0
VP1 POSTS1 0 {vdd}
VP2 POSTS2 0 {vdd}
VP3 POSTS3 0 {vdd}

* clock buffer, trim DAC and both final muxes
XCLKMUX CKP CKN DCCT0 DCCT1 DCCT2 DCCT3 DCCT4 DCCT5 DCCT6 DCCB0 DCCB1 DCCB2 DCCB3 SIGN
+ MAP MAN MBP MBN PAP PAN PBP PBN MAINP MAINN POSTP POSTN CK CKB NBIAS LINEG VDDCLK VDDMUX 0 clkmux

* clock loads: duty sensor, divider and the five retiming latches wired as in the lane
XSENSE CK CKB CHOP WCLK TRIMZERO TRIMZERO TRIMZERO TRIMZERO TRIMZERO CMP NBIAS VDDLAT 0 dutysense
XDIV CK CKB D625 D625B NBIAS VDDDIV 0 div2cml
XLAT1 E EB CKB CK MAP MAN NBIAS VDDLAT 0 latchcml
XLAT2 O OB CKB CK L2P L2N NBIAS VDDLAT 0 latchcml
XLAT3 L2P L2N CK CKB MBP MBN NBIAS VDDLAT 0 latchcml
XLAT4 MBP MBN CKB CK PAP PAN NBIAS VDDLAT 0 latchcml
XLAT5 MAP MAN CK CKB PBP PBN NBIAS VDDLAT 0 latchcml

* predriver and driver as the muxes' load
XPRE MAINP MAINN POSTP POSTN MOP MON POP PON NBIAS VDDPRE 0 predriver
XDRV MOP MON POP PON POSTS0 POSTS1 POSTS2 POSTS3
+ DRVEN TXP TXN NBIAS VDDDRV 0 driver
XPADP PADP TXP VDDDRV 0 padesd
XPADN PADN TXN VDDDRV 0 padesd
* bench receiver in place of the channel
RLOAD PADP PADN 100

* estimated wire loads, as in the lane
CWCK CK 0 40f
CWCKB CKB 0 40f
CWD625 D625 0 8f
CWD625B D625B 0 8f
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
CWTXP TXP 0 20f
CWTXN TXN 0 20f
CWNBIAS NBIAS 0 50f
CWLINEG LINEG 0 20f

.options method=gear reltol=1e-3
.control
set filetype=binary
save v(mainp) v(mainn) v(ck) v(ckb) v(xclkmux.dacp) v(xclkmux.dacn) v(nbias) v(dcct0) v(sign) i(vclk)
run
write clkmux_trim.raw v(mainp) v(mainn) v(ck) v(ckb) v(xclkmux.dacp) v(xclkmux.dacn) v(nbias) v(dcct0) v(sign) i(vclk)
.endc
