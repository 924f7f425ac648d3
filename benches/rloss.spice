differential return loss of driver, pads and ESD
* Post code 12, predriver inputs held static. Two states are taken: a long run (main and post high) and
* the bit after a transition (main high, post low), which pulls all 14 mA through one side.

.param swing=0.67
.csparam high={vdd} low={vdd-swing}

* supplies, one a block
vpre vddpre 0 {vdd}
vdrv vdddrv 0 {vdd}
vpad vddpad 0 {vdd}
vbias vddbias 0 {vdd}

* reference current through 50 ohm
iiref 0 irefs dc 100u
riref irefs iref 50
xbias iref nbias lineg vddbias 0 bias

* static predriver inputs through 50 ohm
vmip smip 0 {vdd}
vmin smin 0 {vdd-swing}
vpip spip 0 {vdd}
vpin spin 0 {vdd-swing}
rmip smip mip 50
rmin smin min 50
rpip spip pip 50
rpin spin pin 50

* post code 12 (segments of 2, 4 and 6)
vcode scode 0 {vdd}
rcode scode code 50
vdrven sdrven 0 {vdd}
rdrven sdrven drven 50

* predriver, driver and pads
xpre mip min pip pin mop mon pop pon nbias vddpre 0 predriver
xdrv mop mon pop pon 0 code code code drven corep coren nbias vdddrv 0 driver
xpadp txp corep vddpad 0 padesd
xpadn txn coren vddpad 0 padesd

* estimated wire loads, as in the lane
cwmop mop 0 40f
cwmon mon 0 40f
cwpop pop 0 30f
cwpon pon 0 30f
cwtxp corep 0 20f
cwtxn coren 0 20f
cwnbias nbias 0 50f

* The far-end receiver sits behind 1 H chokes, so it sets the operating point and the AC sees only the driver.
lchokep txp farp 1
lchoken txn farn 1
rfar farp farn 100

* differential test current into TXP, out of TXN
itest txn txp dc 0 ac 1

.control
set numdgt=5

* long run
ac lin 250 5meg 1.25g
let zdiff = v(txp) - v(txn)
let rl = -20 * log10(abs((zdiff - 100) / (zdiff + 100)))
meas ac run_min_db min rl
meas ac run_db_1g25 find rl at=1.25g
let zmag = abs(zdiff)
meas ac zdiff_low_ohm find zmag at=5meg

* bit after a transition
alter vpip dc = $&low
alter vpin dc = $&high
ac lin 250 5meg 1.25g
let zdiff = v(txp) - v(txn)
let rl = -20 * log10(abs((zdiff - 100) / (zdiff + 100)))
meas ac edge_min_db min rl
meas ac edge_db_1g25 find rl at=1.25g

let min_db = ac1.run_min_db
if edge_min_db < ac1.run_min_db
  let min_db = edge_min_db
end
print min_db
rusage everything
.endc
.end
