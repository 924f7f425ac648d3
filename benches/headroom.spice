headroom: every CML block of the lane at its operating point
* A DC solution leaves the divider's holding latch balanced, so the clock runs twelve cycles first and
* the report takes the last point, with CKP held high: CK is high, the low-transparent latches hold and
* the high-transparent ones pass.
* E is high and O low at CMOS level. Trim code 128, post code 12 (segments of 2, 4 and 6), driver
* enabled. The near-end 100 ohm stands for the far-end receiver, without the few ohms of the channel.

* supplies, one a block
vclk vddclk 0 {vdd}
vmux vddmux 0 {vdd}
vdiv vdddiv 0 {vdd}
vc2c vddc2c 0 {vdd}
vlat vddlat 0 {vdd}
vpre vddpre 0 {vdd}
vdrv vdddrv 0 {vdd}
vpad vddpad 0 {vdd}
vbias vddbias 0 {vdd}

* reference current through 50 ohm
iiref 0 irefs dc 100u
riref irefs iref 50
xbias iref nbias lineg vddbias 0 bias

* bench clock through 50 ohm: twelve cycles, then CKP stays high
vckp ckps 0 pulse({vdd} {vdd-0.6} 1n 50p 50p 350p 800p 12)
vckn ckns 0 pulse({vdd-0.6} {vdd} 1n 50p 50p 350p 800p 12)
rckp ckps ckp 50
rckn ckns ckn 50

* static CMOS data and register levels through 50 ohm
ve es 0 {vdd}
re es e 50
veb ebs 0 0
reb ebs eb 50
vo os 0 0
ro os o 50
vob obs 0 {vdd}
rob obs ob 50
vsign signs 0 {vdd}
rsign signs sign 50
vpost postons 0 {vdd}
rpost postons poston 50
vdrven drvens 0 {vdd}
rdrven drvens drven 50

* clock buffer, trim DAC and both final muxes
xclkmux ckp ckn 0 0 0 0 0 0 0 0 0 0 0 sign map man mbp mbn pap pan pbp pbn mainp mainn postp postn ck ckb
+ nbias lineg vddclk vddmux 0 clkmux

* clock division, CML part
* The divider starts in a set state, so every corner ends with D625 high and cml2cmos's diode side on.
xdiv2cml ck ckb d625 d625b nbias vdddiv 0 div2cml
.ic v(xdiv2cml.mp)=1.2 v(xdiv2cml.mn)=0.6 v(d625)=1.2 v(d625b)=0.6
xcml2cmos d625 d625b ck625 ck625b nbias vddc2c 0 cml2cmos

* retiming latches
xlat1 e eb ckb ck map man nbias vddlat 0 latchcml
xlat2 o ob ckb ck l2p l2n nbias vddlat 0 latchcml
xlat3 l2p l2n ck ckb mbp mbn nbias vddlat 0 latchcml
xlat4 mbp mbn ckb ck pap pan nbias vddlat 0 latchcml
xlat5 map man ck ckb pbp pbn nbias vddlat 0 latchcml

* predriver, driver and pads
xpre mainp mainn postp postn mop mon pop pon nbias vddpre 0 predriver
xdrv mop mon pop pon 0 poston poston poston
+ drven txp txn nbias vdddrv 0 driver
xpadp padp txp vddpad 0 padesd
xpadn padn txn vddpad 0 padesd

* near-end load, floating centre
rload padp padn 100

.control
tran 20p 20n
write headroom.raw
rusage everything
.endc
.end
