de-emphasis at every post code, near-end pad
* data 000000 111111 000000 at 2.5 Gb/s from 1 ns, post input one UI later, 100 ohm and 200 fF a side

.param swing=0.67

vpre vddpre 0 {vdd}
vdrv vdddrv 0 {vdd}
vesd vddesd 0 {vdd}
vbias vddbias 0 {vdd}

* NBIAS from the reference diode
iref vddbias nbias dc 100u
xmref nbias nbias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
cline nbias 0 2p

* data, CML levels through 50 ohm
vmain dmain 0 pwl(0 0 3.40n 0 3.48n 1 5.80n 1 5.88n 0)
vpost dpost 0 pwl(0 0 3.80n 0 3.88n 1 6.20n 1 6.28n 0)
bmip smip 0 v = {vdd} - swing * (1 - v(dmain))
bmin smin 0 v = {vdd} - swing * v(dmain)
bpip spip 0 v = {vdd} - swing * (1 - v(dpost))
bpin spin 0 v = {vdd} - swing * v(dpost)
rmip smip mip 50
rmin smin min 50
rpip spip pip 50
rpin spin pin 50

* POSTT lines, raised one at a time in the control block
ept0 pt0 0 vdddrv 0 0
ept1 pt1 0 vdddrv 0 0
ept2 pt2 0 vdddrv 0 0
ept3 pt3 0 vdddrv 0 0
ept4 pt4 0 vdddrv 0 0
ept5 pt5 0 vdddrv 0 0
ept6 pt6 0 vdddrv 0 0
ept7 pt7 0 vdddrv 0 0
ept8 pt8 0 vdddrv 0 0
ept9 pt9 0 vdddrv 0 0
ept10 pt10 0 vdddrv 0 0
ept11 pt11 0 vdddrv 0 0
ept12 pt12 0 vdddrv 0 0
vdrven drven 0 {vdd}

xpre mip min pip pin mop mon pop pon nbias vddpre 0 predriver
xdrv mop mon pop pon pt0 pt1 pt2 pt3 pt4 pt5 pt6 pt7 pt8 pt9 pt10 pt11 pt12 drven corep coren nbias vdddrv 0 driver
xpadp txp corep vddesd 0 padesd
xpadn txn coren vddesd 0 padesd

epad pad 0 txp txn 1

* far-end receiver, floating centre
rload txp txn 100
cloadp txp 0 200f
cloadn txn 0 200f

.control
set numdgt=5
* results live in the constants plot, so every transient can reach them
setplot const
let db = vector(14)

* code 0
tran 2p 8.4n
meas tran vt1 find v(pad) at=3.7n
meas tran vs1 find v(pad) at=5.7n
meas tran vt0 find v(pad) at=6.1n
meas tran vs0 find v(pad) at=8.1n
let const.db[0] = 20 * log10((vt1 - vt0) / (vs1 - vs0))
* code 1
alter @ept0[gain] = 1
tran 2p 8.4n
meas tran vt1 find v(pad) at=3.7n
meas tran vs1 find v(pad) at=5.7n
meas tran vt0 find v(pad) at=6.1n
meas tran vs0 find v(pad) at=8.1n
let const.db[1] = 20 * log10((vt1 - vt0) / (vs1 - vs0))
* code 2
alter @ept1[gain] = 1
tran 2p 8.4n
meas tran vt1 find v(pad) at=3.7n
meas tran vs1 find v(pad) at=5.7n
meas tran vt0 find v(pad) at=6.1n
meas tran vs0 find v(pad) at=8.1n
let const.db[2] = 20 * log10((vt1 - vt0) / (vs1 - vs0))
* code 3
alter @ept2[gain] = 1
tran 2p 8.4n
meas tran vt1 find v(pad) at=3.7n
meas tran vs1 find v(pad) at=5.7n
meas tran vt0 find v(pad) at=6.1n
meas tran vs0 find v(pad) at=8.1n
let const.db[3] = 20 * log10((vt1 - vt0) / (vs1 - vs0))
* code 4
alter @ept3[gain] = 1
tran 2p 8.4n
meas tran vt1 find v(pad) at=3.7n
meas tran vs1 find v(pad) at=5.7n
meas tran vt0 find v(pad) at=6.1n
meas tran vs0 find v(pad) at=8.1n
let const.db[4] = 20 * log10((vt1 - vt0) / (vs1 - vs0))
* code 5
alter @ept4[gain] = 1
tran 2p 8.4n
meas tran vt1 find v(pad) at=3.7n
meas tran vs1 find v(pad) at=5.7n
meas tran vt0 find v(pad) at=6.1n
meas tran vs0 find v(pad) at=8.1n
let const.db[5] = 20 * log10((vt1 - vt0) / (vs1 - vs0))
* code 6
alter @ept5[gain] = 1
tran 2p 8.4n
meas tran vt1 find v(pad) at=3.7n
meas tran vs1 find v(pad) at=5.7n
meas tran vt0 find v(pad) at=6.1n
meas tran vs0 find v(pad) at=8.1n
let const.db[6] = 20 * log10((vt1 - vt0) / (vs1 - vs0))
* code 7
alter @ept6[gain] = 1
tran 2p 8.4n
meas tran vt1 find v(pad) at=3.7n
meas tran vs1 find v(pad) at=5.7n
meas tran vt0 find v(pad) at=6.1n
meas tran vs0 find v(pad) at=8.1n
let const.db[7] = 20 * log10((vt1 - vt0) / (vs1 - vs0))
* code 8
alter @ept7[gain] = 1
tran 2p 8.4n
meas tran vt1 find v(pad) at=3.7n
meas tran vs1 find v(pad) at=5.7n
meas tran vt0 find v(pad) at=6.1n
meas tran vs0 find v(pad) at=8.1n
let const.db[8] = 20 * log10((vt1 - vt0) / (vs1 - vs0))
* code 9
alter @ept8[gain] = 1
tran 2p 8.4n
meas tran vt1 find v(pad) at=3.7n
meas tran vs1 find v(pad) at=5.7n
meas tran vt0 find v(pad) at=6.1n
meas tran vs0 find v(pad) at=8.1n
let const.db[9] = 20 * log10((vt1 - vt0) / (vs1 - vs0))
* code 10
alter @ept9[gain] = 1
tran 2p 8.4n
meas tran vt1 find v(pad) at=3.7n
meas tran vs1 find v(pad) at=5.7n
meas tran vt0 find v(pad) at=6.1n
meas tran vs0 find v(pad) at=8.1n
let const.db[10] = 20 * log10((vt1 - vt0) / (vs1 - vs0))
* code 11
alter @ept10[gain] = 1
tran 2p 8.4n
meas tran vt1 find v(pad) at=3.7n
meas tran vs1 find v(pad) at=5.7n
meas tran vt0 find v(pad) at=6.1n
meas tran vs0 find v(pad) at=8.1n
let const.db[11] = 20 * log10((vt1 - vt0) / (vs1 - vs0))
* code 12
alter @ept11[gain] = 1
tran 2p 8.4n
meas tran vt1 find v(pad) at=3.7n
meas tran vs1 find v(pad) at=5.7n
meas tran vt0 find v(pad) at=6.1n
meas tran vs0 find v(pad) at=8.1n
let const.db[12] = 20 * log10((vt1 - vt0) / (vs1 - vs0))
* code 13
alter @ept12[gain] = 1
tran 2p 8.4n
meas tran vt1 find v(pad) at=3.7n
meas tran vs1 find v(pad) at=5.7n
meas tran vt0 find v(pad) at=6.1n
meas tran vs0 find v(pad) at=8.1n
let const.db[13] = 20 * log10((vt1 - vt0) / (vs1 - vs0))

* figures
setplot const
let step = db[1,13] - db[0,12]
let max_db = db[13]
let step_db = vecmax(step)
let reversals = mean(step le 0) * length(step)
print db step
print max_db step_db reversals
.endc
.end
