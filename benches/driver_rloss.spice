driver differential return loss at the pads
* predriver inputs held with MP high, post code 12; the receiver is kept for the DC point only

.param swing=0.67

vpre vddpre 0 {vdd}
vdrv vdddrv 0 {vdd}
vesd vddesd 0 {vdd}
vbias vddbias 0 {vdd}

* NBIAS from the reference diode
iref vddbias nbias dc 100u
xmref nbias nbias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
cline nbias 0 2p

* static data through 50 ohm: main high, post low
vmip smip 0 {vdd}
vmin smin 0 {vdd - swing}
vpip spip 0 {vdd - swing}
vpin spin 0 {vdd}
rmip smip mip 50
rmin smin min 50
rpip spip pip 50
rpin spin pin 50

vcode code 0 {vdd}
vzero zero 0 0
vdrven drven 0 {vdd}

xpre mip min pip pin mop mon pop pon nbias vddpre 0 predriver
xdrv mop mon pop pon code code code code code code code code code code code code zero drven corep coren nbias vdddrv 0 driver
xpadp txp corep vddesd 0 padesd
xpadn txn coren vddesd 0 padesd

* receiver behind 1 H chokes, so only the bias point sees it
lchokep txp farp 1
lchoken txn farn 1
rload farp farn 100

* differential test current into TXP, out of TXN
itest txn txp dc 0 ac 1

.control
set numdgt=5
ac lin 250 5meg 1.25g
let zdiff = v(txp) - v(txn)
let gamma = (zdiff - 100) / (zdiff + 100)
let rl = -20 * log10(abs(gamma))
meas ac rloss_min_db min rl
meas ac rloss_1g25_db find rl at=1.25g
let zmag = abs(zdiff)
meas ac zdiff_1g25_ohm find zmag at=1.25g
meas ac zdiff_low_ohm find zmag at=5meg
.endc
.end
