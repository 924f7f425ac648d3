dutysense_tb: decisions at +-1.4 mV in both chop states, filter poles, ripple, delay and current

.param swing=0.67 period=800p edge=60p skew=0.836p
.param halfwidth={period/2-edge}

* sensor A sees CKMP 1.4 mV above CKMN on average, sensor B 1.4 mV below
* The dc values set the ac analysis at the clock's average, where the preamplifier works.
Vckpa ckpa_src 0 dc {vdd-swing/2} ac 0.5 pulse({vdd-swing} {vdd} 0 {edge} {edge} {halfwidth+skew} {period})
Vckna ckna_src 0 dc {vdd-swing/2} ac -0.5 pulse({vdd-swing} {vdd} {period/2} {edge} {edge} {halfwidth-skew} {period})
Vckpb ckpb_src 0 pulse({vdd-swing} {vdd} 0 {edge} {edge} {halfwidth-skew} {period})
Vcknb cknb_src 0 pulse({vdd-swing} {vdd} {period/2} {edge} {edge} {halfwidth+skew} {period})
Rckpa ckpa_src ckpa 50
Rckna ckna_src ckna 50
Rckpb ckpb_src ckpb 50
Rcknb cknb_src cknb 50

* word clock from 100 ns, CHOP high from 300 ns
Vwclk wclk_src 0 pulse(0 {vdd} 100n 100p 100p 3.1n 6.4n)
Rwclk wclk_src wclk 50
Vchop chop_src 0 pulse(0 {vdd} 300n 200p 200p 1u 2u)
Rchop chop_src chop 50

* threshold trim at zero, through 50 ohm
Vtrim trim_src 0 0
Rtrim trim_src trim 50

Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vddl vddl 0 {vdd}
Vbias vddbias 0 {vdd}

* reference current through 50 ohm, on from the operating point
IIREF 0 irefs 100u
RIREF irefs iref 50
XBIAS iref nbias lineg vddbias 0 bias

Xa ckpa ckna chop wclk trim trim trim trim trim cmpa nbias vdda 0 dutysense
Xb ckpb cknb chop wclk trim trim trim trim trim cmpb nbias vddb 0 dutysense

* logic inputs on CMP
Xlpa cmpla cmpa vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
Xlna cmpla cmpa 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xlpb cmplb cmpb vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
Xlnb cmplb cmpb 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* estimated wire load
Cwirea cmpa 0 5f
* estimated wire load
Cwireb cmpb 0 5f

* start the filters at their 50 % average
.ic v(xa.firstp)={vdd-swing/2} v(xa.firstn)={vdd-swing/2} v(xa.inp)={vdd-swing/2} v(xa.inn)={vdd-swing/2}
.ic v(xb.firstp)={vdd-swing/2} v(xb.firstn)={vdd-swing/2} v(xb.inp)={vdd-swing/2} v(xb.inn)={vdd-swing/2}

.tran 20p 500n
.control
run
meas tran ones_a_chop_low avg v(cmpa) from=200n to=300n
meas tran ones_a_chop_high avg v(cmpa) from=400n to=500n
meas tran ones_b_chop_low avg v(cmpb) from=200n to=300n
meas tran ones_b_chop_high avg v(cmpb) from=400n to=500n
meas tran supply_level avg v(vdda) from=200n to=500n
let fraction_a_low = ones_a_chop_low/supply_level
let fraction_a_high = ones_a_chop_high/supply_level
let fraction_b_low = ones_b_chop_low/supply_level
let fraction_b_high = ones_b_chop_high/supply_level
print fraction_a_low fraction_a_high fraction_b_low fraction_b_high

* strobe to CMP, at the flips that follow CHOP
let cmpa_mid = v(cmpa) - v(vdda)/2
let cmpb_mid = v(cmpb) - v(vddb)/2
meas tran flip_fall when cmpa_mid=0 fall=last from=300n to=500n
meas tran flip_rise when cmpb_mid=0 rise=last from=300n to=500n
let strobe_fall = 100.05n + 6.4n*floor((flip_fall-100.05n)/6.4n)
let strobe_rise = 100.05n + 6.4n*floor((flip_rise-100.05n)/6.4n)
let delay_fall_ps = (flip_fall-strobe_fall)*1e12
let delay_rise_ps = (flip_rise-strobe_rise)*1e12
let flip_after_chop_ns = (flip_fall-300n)*1e9
print delay_fall_ps delay_rise_ps flip_after_chop_ns

* averages and current
meas tran avg_inp avg v(xa.inp) from=250n to=299.2n
let difference = v(xa.inp) - v(xa.inn)
meas tran avg_difference avg difference from=250n to=299.2n
meas tran current_a avg i(vdda) from=200n to=500n
let common_mode = avg_inp
let difference_mv = avg_difference*1e3
let supply_ua = -current_a*1e6
print common_mode difference_mv supply_ua

* ripple before the first strobe
meas tran ripple_pp pp v(xa.inp) from=95.2n to=99.2n
let ripple_pp_uv = ripple_pp*1e6
print ripple_pp_uv

* poles from the differential ac response, CKMP minus CKMN to INP minus INN
ac dec 200 1e5 1e10
let response = v(xa.inp) - v(xa.inn)
let phase = ph(response)
let magnitude = mag(response)
meas ac f90 when phase=-1.5708
meas ac m90 find magnitude at=f90
meas ac m_clock find magnitude at=1.25e9
let w90 = 2*3.14159265*f90
let tau_sum = 1/(w90*m90)
let tau_product = 1/(w90*w90)
let tau_slow_ns = 1e9*(tau_sum + sqrt(tau_sum*tau_sum - 4*tau_product))/2
let tau_fast_ns = 1e9*(tau_sum - sqrt(tau_sum*tau_sum - 4*tau_product))/2
* fundamental of the 0.67 V trapezoid clock with 60 ps edges is 0.4226 V
let ripple_uv = m_clock*0.4226*1e6
print tau_slow_ns tau_fast_ns ripple_uv
.endc
.end
