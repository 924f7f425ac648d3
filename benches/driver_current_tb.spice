driver_current_tb: driver supply current on the bias block over the lane's check window
* IREF ramps at 0 to 2 ns as in the lane; data 1100 at 2.5 Gb/s, post input one UI later, post code 12

.param swing=0.67

* supplies, one a block
vbias vddbias 0 {vdd}
vpre vddpre 0 {vdd}
vdrv vdddrv 0 {vdd}
vesd vddesd 0 {vdd}

* reference current through 50 ohm
iiref 0 irefs pwl(0 0 2n 100u)
riref irefs iref 50
xbias iref nbias lineg vddbias 0 bias

* data, CML levels through 50 ohm
vmain dmain 0 pulse(0 1 1n 80p 80p 720p 1.6n)
vpost dpost 0 pulse(0 1 1.4n 80p 80p 720p 1.6n)
bmip smip 0 v = {vdd} - swing * (1 - v(dmain))
bmin smin 0 v = {vdd} - swing * v(dmain)
bpip spip 0 v = {vdd} - swing * (1 - v(dpost))
bpin spin 0 v = {vdd} - swing * v(dpost)
rmip smip mip 50
rmin smin min 50
rpip spip pip 50
rpin spin pin 50

* post code 12 (segments of 2, 4 and 6) and enable
vposts pta 0 {vdd}
vposts0 ptb 0 0
vdrven drven 0 {vdd}

xpre mip min pip pin mop mon pop pon nbias vddpre 0 predriver
xdrv mop mon pop pon ptb pta pta pta drven corep coren nbias vdddrv 0 driver
xpadp txp corep vddesd 0 padesd
xpadn txn coren vddesd 0 padesd

* receiver at the pads, floating centre
rload txp txn 100
cloadp txp 0 200f
cloadn txn 0 200f

.control
tran 10p 102n
meas tran idrv avg i(vdrv) from=45n to=101n
meas tran idrv_start avg i(vdrv) from=45n to=53n
meas tran idrv_end avg i(vdrv) from=93n to=101n
meas tran ipre avg i(vpre) from=45n to=101n
meas tran ibias avg i(vbias) from=45n to=101n
meas tran nbias_start avg v(nbias) from=45n to=53n
meas tran nbias_end avg v(nbias) from=93n to=101n
meas tran tail_node avg v(xdrv.sf) from=45n to=101n
let i_driver_ma = -idrv * 1e3
let driver_drift_pct = (idrv_end - idrv_start) / idrv_start * 100
let i_predriver_ma = -ipre * 1e3
let i_bias_ma = -ibias * 1e3
let nbias_v = nbias_end
let nbias_drift_mv = (nbias_end - nbias_start) * 1e3
print i_driver_ma driver_drift_pct i_predriver_ma i_bias_ma nbias_v nbias_drift_mv tail_node
.endc
.end
