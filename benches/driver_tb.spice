driver with predriver and pads into a matched load
* data 00000000 11111111 00000000 10110010 at 2.5 Gb/s from 1 ns, post input one UI later

.param swing=0.67

* supplies, one a block
vpre vddpre 0 {vdd}
vdrv vdddrv 0 {vdd}
vesd vddesd 0 {vdd}
vbias vddbias 0 {vdd}

* NBIAS from the reference diode
iref vddbias nbias dc 100u
xmref nbias nbias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* line decoupling as in the bias block
cline nbias 0 2p

* data, CML levels through 50 ohm
vmain dmain 0 pwl(0 0 4.20n 0 4.28n 1 7.40n 1 7.48n 0 10.60n 0 10.68n 1 11.00n 1 11.08n 0 11.40n 0 11.48n 1 12.20n 1 12.28n 0 13.00n 0 13.08n 1 13.40n 1 13.48n 0)
vpost dpost 0 pwl(0 0 4.60n 0 4.68n 1 7.80n 1 7.88n 0 11.00n 0 11.08n 1 11.40n 1 11.48n 0 11.80n 0 11.88n 1 12.60n 1 12.68n 0 13.40n 0 13.48n 1 13.80n 1 13.88n 0)
bmip smip 0 v = {vdd} - swing * (1 - v(dmain))
bmin smin 0 v = {vdd} - swing * v(dmain)
bpip spip 0 v = {vdd} - swing * (1 - v(dpost))
bpin spin 0 v = {vdd} - swing * v(dpost)
rmip smip mip 50
rmin smin min 50
rpip spip pip 50
rpin spin pin 50

* post code: POSTS1..3 (segments of 2, 4 and 6) on pta, POSTS0 on ptb; gains set in the control block
epta pta 0 vdddrv 0 0
eptb ptb 0 vdddrv 0 0
vdrven drven 0 {vdd}

xpre mip min pip pin mop mon pop pon nbias vddpre 0 predriver
xdrv mop mon pop pon ptb pta pta pta drven corep coren nbias vdddrv 0 driver
xpadp txp corep vddesd 0 padesd
xpadn txn coren vddesd 0 padesd

* differential probes
epad pad 0 txp txn 1
emin min_d 0 mip min 1
emout mout_d 0 mop mon 1
epin pin_d 0 pip pin 1
epout pout_d 0 pop pon 1

* far-end receiver, floating centre
rload txp txn 100
cloadp txp 0 200f
cloadn txn 0 200f

.control
set numdgt=5
tran 2p 14.2n

* code 0
meas tran vs1 find v(pad) at=7.3n
meas tran vs0 find v(pad) at=10.5n
meas tran vt1 find v(pad) at=4.5n
meas tran vt0 find v(pad) at=7.7n
meas tran vmax max v(pad) from=2n to=14.2n
meas tran vmin min v(pad) from=2n to=14.2n
meas tran ipre avg i(vpre) from=2n to=14.2n
meas tran idrv avg i(vdrv) from=2n to=14.2n
meas tran iesd avg i(vesd) from=2n to=14.2n
meas tran dmain trig v(min_d) val=0 rise=1 targ v(mout_d) val=0 rise=1
meas tran dpost trig v(pin_d) val=0 rise=1 targ v(pout_d) val=0 rise=1
meas tran dmainf trig v(min_d) val=0 fall=1 targ v(mout_d) val=0 fall=1
meas tran dpostf trig v(pin_d) val=0 fall=1 targ v(pout_d) val=0 fall=1
meas tran mophi find v(mop) at=7.3n
meas tran moplo find v(mop) at=10.5n
meas tran pophi find v(pop) at=7.7n
meas tran poplo find v(pop) at=10.9n
let swing_mv = (vs1 - vs0) * 1000
let pp_mv = (vmax - vmin) * 1000
let i_predriver_ma = -ipre * 1000
let i_driver_ma = -idrv * 1000
let i_esd_ua = -iesd * 1e6
let delay_main_ps = (dmain + dmainf) / 2 * 1e12
let delay_post_ps = (dpost + dpostf) / 2 * 1e12
let delay_diff_ps = delay_main_ps - delay_post_ps
let swing_main_mv = (mophi - moplo) * 1000
let swing_post_mv = (pophi - poplo) * 1000
let lo20 = moplo + 0.2 * (mophi - moplo)
let hi80 = moplo + 0.8 * (mophi - moplo)
meas tran trmain trig v(mop) val=$&lo20 rise=2 targ v(mop) val=$&hi80 rise=2
let lo20 = poplo + 0.2 * (pophi - poplo)
let hi80 = poplo + 0.8 * (pophi - poplo)
meas tran trpost trig v(pop) val=$&lo20 rise=2 targ v(pop) val=$&hi80 rise=2
let lo20 = vs0 + 0.2 * (vs1 - vs0)
let hi80 = vs0 + 0.8 * (vs1 - vs0)
meas tran trpad trig v(pad) val=$&lo20 rise=2 targ v(pad) val=$&hi80 rise=2
let rise_main_ps = trmain * 1e12
let rise_post_ps = trpost * 1e12
let rise_pad_ps = trpad * 1e12
print swing_mv pp_mv i_predriver_ma i_driver_ma i_esd_ua delay_main_ps delay_post_ps delay_diff_ps swing_main_mv swing_post_mv rise_main_ps rise_post_ps rise_pad_ps
wrdata code0.txt v(pad) v(mout_d) v(pout_d) v(min_d)

* code 12
alter @epta[gain] = 1
tran 2p 14.2n
meas tran ws1 find v(pad) at=7.3n
meas tran ws0 find v(pad) at=10.5n
meas tran wt1 find v(pad) at=4.5n
meas tran wt0 find v(pad) at=7.7n
meas tran idrv12 avg i(vdrv) from=2n to=14.2n
let deemph_db = 20 * log10((wt1 - wt0) / (ws1 - ws0))
let transition_mv = (wt1 - wt0) * 1000
let steady_mv = (ws1 - ws0) * 1000
meas tran emain trig v(min_d) val=0 rise=1 targ v(mout_d) val=0 rise=1
meas tran epost trig v(pin_d) val=0 rise=1 targ v(pout_d) val=0 rise=1
meas tran emainf trig v(min_d) val=0 fall=1 targ v(mout_d) val=0 fall=1
meas tran epostf trig v(pin_d) val=0 fall=1 targ v(pout_d) val=0 fall=1
let i_driver12_ma = -idrv12 * 1000
let delay_diff12_ps = (emain + emainf - epost - epostf) / 2 * 1e12
print deemph_db transition_mv steady_mv i_driver12_ma delay_diff12_ps
wrdata code12.txt v(pad)
.endc
.end
