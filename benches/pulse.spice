pulse: far-end response of predriver, driver, pads and channel to one bit at post code 0
* The main input carries one 400 ps bit from 1 ns on a run of zeros, the post input stays at 0, and
* every POSTS line is low, so all 48 units are on the main pair. The model scales this response by
* its main and post weights.

.param swing=0.6 unit=400p ramp={50p/0.6} launch=1n

* block supplies
Vbias vddbias 0 {vdd}
Vpre vddpre 0 {vdd}
Vdrv vdddrv 0 {vdd}
Vpad vddpad 0 {vdd}

* reference current through 50 ohm
Iiref 0 irefs dc 100u
Riref irefs iref 50
xbias iref nbias lineg vddbias 0 bias

* main mux output, one bit at CML levels through 50 ohm
Vmip mips 0 pulse({vdd-swing} {vdd} {launch} {ramp} {ramp} {unit-ramp} 1)
Vmin mins 0 pulse({vdd} {vdd-swing} {launch} {ramp} {ramp} {unit-ramp} 1)
Rmip mips mip 50
Rmin mins min 50

* post mux output held at 0
Vpip pips 0 {vdd-swing}
Vpin pins 0 {vdd}
Rpip pips pip 50
Rpin pins pin 50

* post code 0 and driver enabled, through 50 ohm
Vposts postss 0 0
Rposts postss posts 50
Vdrven drvens 0 {vdd}
Rdrven drvens drven 50

xpre mip min pip pin mop mon pop pon nbias vddpre 0 predriver
xdrv mop mon pop pon posts posts posts posts
+ drven txp txn nbias vdddrv 0 driver
xpadp padp txp vddpad 0 padesd
xpadn padn txn vddpad 0 padesd

* estimated wire load, as in the lane
Cwmip mip 0 20f
* estimated wire load
Cwmin min 0 20f
* estimated wire load
Cwpip pip 0 20f
* estimated wire load
Cwpin pin 0 20f
* estimated wire load
Cwmop mop 0 40f
* estimated wire load
Cwmon mon 0 40f
* estimated wire load
Cwpop pop 0 30f
* estimated wire load
Cwpon pon 0 30f
* estimated wire load
Cwtxp txp 0 20f
* estimated wire load
Cwtxn txn 0 20f
* estimated wire load
Cwnbias nbias 0 50f

* channel and far-end receiver, floating centre
xchannel padp padn farp farn channel
Rfar farp farn 100
Cfarp farp 0 200f
Cfarn farn 0 200f

.control
set filetype=binary
tran 10p 36n
let far = v(farp) - v(farn)
let near = v(padp) - v(padn)
write pulse.raw far near
meas tran baseline avg far from=0 to=1n
meas tran peak max far from=1n to=36n
meas tran tail find far at=36n
let peak_mv = 1e3*(peak - baseline)/2
let tail_mv = 1e3*(tail - baseline)/2
let baseline_mv = 1e3*baseline
print peak_mv tail_mv baseline_mv
.endc
.end
