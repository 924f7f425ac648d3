sensor_offset: dutysense comparator offset by bisection of strobed decisions, and the filter's two poles
* CKMP and CKMN sit at the clock's average level, difference apart, fed through 50 ohm.
* Each trial starts the filter at the input levels (.ic), so it settles at once, and reads CMP after
* four WCLK strobes. offset_mv is the comparator's own offset with CHOP low: CMP = (vdiff + offset > 0).

.param common={vdd-0.33} difference=0

* supplies
Vsns vddsns 0 {vdd}
Vlog vddlog 0 {vdd}
Vbias vddbias 0 {vdd}

* reference current through 50 ohm, on from the operating point
IIREF 0 irefs 100u
RIREF irefs iref 50
XBIAS iref nbias lineg vddbias 0 bias

* clock averages through 50 ohm
Vckp ckps 0 dc {common+difference/2} ac 0.5
Vckn ckns 0 dc {common-difference/2} ac -0.5
Rckp ckps ckmp 50
Rckn ckns ckmn 50

* word clock strobes at 3.2, 9.6, 16.0 and 22.4 ns, CHOP low, through 50 ohm
Vwclk wclks 0 pulse(0 {vdd} 3.2n 100p 100p 3.1n 6.4n)
Rwclk wclks wclk 50
Vchop chops 0 0
Rchop chops chop 50

* threshold trim at zero, through 50 ohm
Vtrim trims 0 0
Rtrim trims trim 50

Xdut ckmp ckmn chop wclk trim trim trim trim trim cmp nbias vddsns 0 dutysense

* logic input on CMP
Xlp cmpl cmp vddlog vddlog sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
Xln cmpl cmp 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* estimated wire load
Cwire cmp 0 5f

* filter nodes at the input levels
.ic v(xdut.firstp)={common+difference/2} v(xdut.firstn)={common-difference/2}
.ic v(xdut.inp)={common+difference/2} v(xdut.inn)={common-difference/2}

.control
set numdgt=6
* results live in the constants plot, so that every run can reach them
setplot const
let low = -30m
let high = 30m
let trials = 0
let low_decision = 0
let high_decision = 0
let latest = 0

* the two ends must decide differently
alterparam difference = $&low
reset
tran 50p 28.7n
let decision = v(cmp)[length(v(cmp)) - 1] gt v(vddsns)[0]/2
let const.low_decision = decision
alterparam difference = $&high
reset
tran 50p 28.7n
let decision = v(cmp)[length(v(cmp)) - 1] gt v(vddsns)[0]/2
let const.high_decision = decision
setplot const
if low_decision = high_decision
  echo sensor_offset: error: the decision does not flip between -30 mV and +30 mV
  quit 1
end

* bisection to 0.1 mV
while high - low > 0.1m
  setplot const
  let middle = (low + high)/2
  alterparam difference = $&middle
  reset
  tran 50p 28.7n
  let decision = v(cmp)[length(v(cmp)) - 1] gt v(vddsns)[0]/2
  let const.trials = const.trials + 1
  let const.latest = decision
  setplot const
  if latest = high_decision
    let high = middle
  else
    let low = middle
  end
end
let offset_mv = -1e3*(low + high)/2
print offset_mv trials

* poles from the differential response, CKMP minus CKMN to INP minus INN
* The preamplifier's pair couples INP to INN through its tail, so a drive on CKMP alone reads poles
* that are too fast.
alterparam difference = 0
reset
ac dec 100 1e5 1e10
let response = v(xdut.inp) - v(xdut.inn)
let phase = ph(response)
let magnitude = mag(response)
meas ac f90 when phase=-1.5708
meas ac m90 find magnitude at=f90
let w90 = 2*3.14159265*f90
let tau_sum = 1/(w90*m90)
let tau_product = 1/(w90*w90)
let tau1_ns = 1e9*(tau_sum + sqrt(tau_sum*tau_sum - 4*tau_product))/2
let tau2_ns = 1e9*(tau_sum - sqrt(tau_sum*tau_sum - 4*tau_product))/2
print tau1_ns tau2_ns
.endc
.end
