de-emphasis at every post code, near-end pad
* One transient: the code rises by one every 8 ns from 40 ns, and each step sends 000000 111111 000000
* with the post input one UI behind the main input.

.param swing=0.67 start=40n slot=8n ramp=80p

* supplies, one a block
vpre vddpre 0 {vdd}
vdrv vdddrv 0 {vdd}
vpad vddpad 0 {vdd}
vbias vddbias 0 {vdd}

* reference current through 50 ohm
iiref 0 irefs pwl(0 0 2n 100u)
riref irefs iref 50
xbias iref nbias vddbias 0 bias

* predriver inputs, CML levels through 50 ohm: 6 UI high from 2 ns into each slot
vmip smip 0 pulse({vdd-swing} {vdd} {start+2n} {ramp} {ramp} {2.4n-ramp} {slot})
vmin smin 0 pulse({vdd} {vdd-swing} {start+2n} {ramp} {ramp} {2.4n-ramp} {slot})
vpip spip 0 pulse({vdd-swing} {vdd} {start+2.4n} {ramp} {ramp} {2.4n-ramp} {slot})
vpin spin 0 pulse({vdd} {vdd-swing} {start+2.4n} {ramp} {ramp} {2.4n-ramp} {slot})
rmip smip mip 50
rmin smin min 50
rpip spip pip 50
rpin spin pin 50

* POSTT thermometer, line i rises at the start of slot i+1, through 50 ohm
vpt0 spt0 0 pwl(0 0 {start+1*slot} 0 {start+1*slot+ramp} {vdd})
vpt1 spt1 0 pwl(0 0 {start+2*slot} 0 {start+2*slot+ramp} {vdd})
vpt2 spt2 0 pwl(0 0 {start+3*slot} 0 {start+3*slot+ramp} {vdd})
vpt3 spt3 0 pwl(0 0 {start+4*slot} 0 {start+4*slot+ramp} {vdd})
vpt4 spt4 0 pwl(0 0 {start+5*slot} 0 {start+5*slot+ramp} {vdd})
vpt5 spt5 0 pwl(0 0 {start+6*slot} 0 {start+6*slot+ramp} {vdd})
vpt6 spt6 0 pwl(0 0 {start+7*slot} 0 {start+7*slot+ramp} {vdd})
vpt7 spt7 0 pwl(0 0 {start+8*slot} 0 {start+8*slot+ramp} {vdd})
vpt8 spt8 0 pwl(0 0 {start+9*slot} 0 {start+9*slot+ramp} {vdd})
vpt9 spt9 0 pwl(0 0 {start+10*slot} 0 {start+10*slot+ramp} {vdd})
vpt10 spt10 0 pwl(0 0 {start+11*slot} 0 {start+11*slot+ramp} {vdd})
vpt11 spt11 0 pwl(0 0 {start+12*slot} 0 {start+12*slot+ramp} {vdd})
vpt12 spt12 0 pwl(0 0 {start+13*slot} 0 {start+13*slot+ramp} {vdd})
rpt0 spt0 pt0 50
rpt1 spt1 pt1 50
rpt2 spt2 pt2 50
rpt3 spt3 pt3 50
rpt4 spt4 pt4 50
rpt5 spt5 pt5 50
rpt6 spt6 pt6 50
rpt7 spt7 pt7 50
rpt8 spt8 pt8 50
rpt9 spt9 pt9 50
rpt10 spt10 pt10 50
rpt11 spt11 pt11 50
rpt12 spt12 pt12 50
vdrven sdrven 0 {vdd}
rdrven sdrven drven 50

* predriver, driver and pads
xpre mip min pip pin mop mon pop pon nbias vddpre 0 predriver
xdrv mop mon pop pon pt0 pt1 pt2 pt3 pt4 pt5 pt6 pt7 pt8 pt9 pt10 pt11 pt12 drven corep coren nbias vdddrv 0 driver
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

* near-end load, floating centre
rload txp txn 100
cloadp txp 0 200f
cloadn txn 0 200f

.control
set numdgt=5
tran 20p 152n
let pad = v(txp) - v(txn)
let db = vector(14)
let code = 0
while code < 14
  let origin = 40n + code * 8n
  let at = origin + 2.3n
  meas tran vrise find pad at=$&at
  let at = origin + 4.3n
  meas tran vhigh find pad at=$&at
  let at = origin + 4.7n
  meas tran vfall find pad at=$&at
  let at = origin + 6.7n
  meas tran vlow find pad at=$&at
  let db[code] = 20 * log10((vrise - vfall) / (vhigh - vlow))
  let found = db[code]
  set index = "$&code"
  echo "db_code$index = $&found"
  let code = code + 1
end
let step = db[1,13] - db[0,12]
let max_db = db[13]
let step_db = vecmax(step)
let reversals = mean(step le 0) * length(step)
print max_db step_db reversals
rusage everything
.endc
.end
