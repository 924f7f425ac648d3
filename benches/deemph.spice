De-emphasis at every post code, near-end pad
* One transient a code, each from the operating point at that code: 000000 111111 000000 from 1 ns with
* the post input one UI behind the main input.
* The codes are not stepped within one transient. A step moves up to 11 units' tail gates at once (7 to
* 8), and even a one-unit step leaves NBIAS about 2 mV low 2 ns later, which took 0.05 dB off code 13.

.param swing=0.67 launch=1n ramp=80p

* supplies, one a block
vpre vddpre 0 {vdd}
vdrv vdddrv 0 {vdd}
vpad vddpad 0 {vdd}
vbias vddbias 0 {vdd}

* reference current through 50 ohm
iiref 0 irefs dc 100u
riref irefs iref 50
xbias iref nbias lineg vddbias 0 bias

* predriver inputs, CML levels through 50 ohm: 6 UI high from launch, post input one UI later
vmip smip 0 pulse({vdd-swing} {vdd} {launch} {ramp} {ramp} {2.4n-ramp} 100n)
vmin smin 0 pulse({vdd} {vdd-swing} {launch} {ramp} {ramp} {2.4n-ramp} 100n)
vpip spip 0 pulse({vdd-swing} {vdd} {launch+0.4n} {ramp} {ramp} {2.4n-ramp} 100n)
vpin spin 0 pulse({vdd} {vdd-swing} {launch+0.4n} {ramp} {ramp} {2.4n-ramp} 100n)
rmip smip mip 50
rmin smin min 50
rpip spip pip 50
rpin spin pin 50

* POSTS segment enables through 50 ohm, at 0 or vdd as the control block sets their gains
eps0 sps0 0 vddpre 0 0
eps1 sps1 0 vddpre 0 0
eps2 sps2 0 vddpre 0 0
eps3 sps3 0 vddpre 0 0
rps0 sps0 ps0 50
rps1 sps1 ps1 50
rps2 sps2 ps2 50
rps3 sps3 ps3 50
vdrven sdrven 0 {vdd}
rdrven sdrven drven 50

* predriver, driver and pads
xpre mip min pip pin mop mon pop pon nbias vddpre 0 predriver
xdrv mop mon pop pon ps0 ps1 ps2 ps3 drven corep coren nbias vdddrv 0 driver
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
let db = vector(14)
let code = 0
while code < 14
  * segment enables as the logic decodes the code
  let six = code gt 7
  let rest = code - 6 * six
  let bit0 = rest - 2 * floor(rest / 2)
  let bit1 = floor(rest / 2) - 2 * floor(rest / 4)
  let bit2 = floor(rest / 4) - 2 * floor(rest / 8)
  alter @eps0[gain] = bit0
  alter @eps1[gain] = bit1
  alter @eps2[gain] = bit2
  alter @eps3[gain] = six
  tran 20p 6n
  let pad = v(txp) - v(txn)
  * 0.3 ns after each main edge, and 0.1 ns before the next
  meas tran vrise find pad at=1.3n
  meas tran vhigh find pad at=3.3n
  meas tran vfall find pad at=3.7n
  meas tran vlow find pad at=5.7n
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
