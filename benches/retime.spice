Retime: the five retiming latches of the lane with E and O toggling every CK period, 50 % bench clock
.include circuits/lane.spice

* The whole slice as circuits/lane.spice wires it, so every latch sees its real clock, input and load.
* SER0, SER3, SER4 and SER7 high and the other four low hold S0 and S3 high and S1 and S2 low, so the 4:2
* cells make E and O toggle every CK period: latch 3's input then changes at every CK fall, where it
* closes, and latches 4 and 5 take a new bit at every edge on which they close.
* The trim leaves CK at about 50 % at the mux clock pins, so the bench clock is 50 % at the untrimmed
* code (128). Hand runs with fast devices hot at 42 % and code 57, and at 58 % and code 199, gave the
* same latch timing within 2 ps.

.param duty=0.5 period=800p edge=50p code=128
.param ramp={edge/0.6}
.param polarity={code>127.5 ? 1 : 0}
.param mag={code>127.5 ? code-128 : min(128-code, 127)}
.param therm={floor(mag/16)} bin={mag-16*floor(mag/16)}

* block supplies
vvddbias vddbias 0 {vdd}
vvddclk vddclk 0 {vdd}
vvddmux vddmux 0 {vdd}
vvddsns vddsns 0 {vdd}
vvdddiv vdddiv 0 {vdd}
vvddc2c vddc2c 0 {vdd}
vvdddvc vdddvc 0 {vdd}
vvddtree vddtree 0 {vdd}
vvddlat vddlat 0 {vdd}
vvddpre vddpre 0 {vdd}
vvdddrv vdddrv 0 {vdd}
vvddpad vddpad 0 {vdd}

* bench clock through 50 ohm
vckp ckps 0 pulse({vdd-0.6} {vdd} 100p {ramp} {ramp} {duty*period-ramp} {period})
vckn ckns 0 pulse({vdd} {vdd-0.6} 100p {ramp} {ramp} {duty*period-ramp} {period})
rckp ckps ckp 50
rckn ckns ckn 50

* reference current through 50 ohm, on in the operating point; reset released early
iiref 0 irefs dc 100u
riref irefs iref 50
vrst rsts 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rrst rsts rst 50

* static levels through 50 ohm: data, trim code, post code 12 (segments of 2, 4 and 6), driver on,
* sensor idle (no strobe, threshold code 16)
vhigh highs 0 {vdd}
rhigh highs high 50
rlow low 0 50
vt0 dcct0 0 {therm>0 ? vdd : 0}
vt1 dcct1 0 {therm>1 ? vdd : 0}
vt2 dcct2 0 {therm>2 ? vdd : 0}
vt3 dcct3 0 {therm>3 ? vdd : 0}
vt4 dcct4 0 {therm>4 ? vdd : 0}
vt5 dcct5 0 {therm>5 ? vdd : 0}
vt6 dcct6 0 {therm>6 ? vdd : 0}
vb0 dccb0 0 {floor(bin/1)-2*floor(bin/2)>0.5 ? vdd : 0}
vb1 dccb1 0 {floor(bin/2)-2*floor(bin/4)>0.5 ? vdd : 0}
vb2 dccb2 0 {floor(bin/4)-2*floor(bin/8)>0.5 ? vdd : 0}
vb3 dccb3 0 {floor(bin/8)>0.5 ? vdd : 0}
vsg sign 0 {polarity>0.5 ? vdd : 0}

xlane ckp ckn iref rst high low low high high low low high ck312 low low cmp
+ dcct0 dcct1 dcct2 dcct3 dcct4 dcct5 dcct6 dccb0 dccb1 dccb2 dccb3 sign
+ high low low low low
+ low high high high high
+ padp padn
+ vddbias vddclk vddmux vddsns vdddiv vddc2c vdddvc vddtree vddlat vddpre vdddrv vddpad 0 lane

* near-end load, floating centre
rload padp padn 100
cloadp padp 0 200f
cloadn padn 0 200f

.save v(xlane.ck) v(xlane.ckb) v(xlane.l2p) v(xlane.l2n) v(xlane.map) v(xlane.man) v(xlane.mbp)
+ v(xlane.mbn) v(xlane.pap) v(xlane.pan) v(xlane.pbp) v(xlane.pbn)
* settled by 16 ns (as the handoff bench), then 24 closing edges of each latch
.control
set filetype=binary
tran 10p 36n
write retime.raw v(xlane.ck) v(xlane.ckb) v(xlane.l2p) v(xlane.l2n) v(xlane.map) v(xlane.man) v(xlane.mbp) v(xlane.mbn) v(xlane.pap) v(xlane.pan) v(xlane.pbp) v(xlane.pbn)
rusage everything
.endc
.end
