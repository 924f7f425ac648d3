comparator_noise: dutysense comparator noise at INP minus INN, preamplifier from a noise run, StrongARM from its integrated gm

.param common={vdd-0.33} difference=1m

* supplies
Vsns vddsns 0 {vdd}
Vlog vddlog 0 {vdd}
Vbias vddbias 0 {vdd}

* reference current through 50 ohm, on from the operating point
IIREF 0 irefs 100u
RIREF irefs iref 50
XBIAS iref nbias lineg vddbias 0 bias

* clock averages through 50 ohm, the noise run's input on CKMP
Vckp ckps 0 dc {common+difference/2} ac 1
Vckn ckns 0 dc {common-difference/2}
Rckp ckps ckmp 50
Rckn ckns ckmn 50

* one strobe at 3.2 ns, CHOP low, through 50 ohm
* The noise run takes WCLK's dc value, so the StrongARM is in reset and its input pair loads the
* preamplifier as it does between strobes.
Vwclk wclks 0 dc 0 pulse(0 {vdd} 3.2n 100p 100p 3.1n 6.4n)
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

* absolute temperature for kT, read in the control block
Bkelvin kelvin 0 v=temper+273.15

.ic v(xdut.firstp)={common+difference/2} v(xdut.firstn)={common-difference/2}
.ic v(xdut.inp)={common+difference/2} v(xdut.inn)={common-difference/2}

.control
set numdgt=6
set sqrnoise
* results live in the constants plot, so that every analysis can reach them
setplot const
let preamp_gain = 0
let filter_share = 0
let output_share = 0
let gm_integral = 0
let kelvin = 0

* preamplifier output noise, 100 kHz (slower than a calibration) to 10 GHz
noise v(xdut.prep, xdut.pren) vckp dec 50 1e5 1e10 1
setplot noise1
let gain = sqrt(onoise_spectrum[0]/inoise_spectrum[0])

* The filter resistors, chop switches and the 50 ohm sources change INP minus INN over the filter's
* poles, tens of ns, so their part is kept apart from the noise that each strobe draws afresh.
let filter = onoise_n.xdut.xr1p.nr1 + onoise_n.xdut.xr1n.nr1 + onoise_n.xdut.xr2p.nr1 + onoise_n.xdut.xr2n.nr1
let filter = filter + onoise_n.xdut.xmstraightpn.nsg13_lv_nmos + onoise_n.xdut.xmstraightpp.nsg13_lv_pmos
let filter = filter + onoise_n.xdut.xmstraightnn.nsg13_lv_nmos + onoise_n.xdut.xmstraightnp.nsg13_lv_pmos
let filter = filter + onoise_n.xdut.xmcrosspn.nsg13_lv_nmos + onoise_n.xdut.xmcrosspp.nsg13_lv_pmos
let filter = filter + onoise_n.xdut.xmcrossnn.nsg13_lv_nmos + onoise_n.xdut.xmcrossnp.nsg13_lv_pmos
let filter = filter + onoise_rckp + onoise_rckn
let filter_total = integ(filter)
let output_total = integ(onoise_spectrum)
let last = length(output_total) - 1
let const.preamp_gain = gain
let const.filter_share = filter_total[last]
let const.output_share = output_total[last]
setplot const
let preamp_uv = 1e6*sqrt(output_share - filter_share)/preamp_gain
let filter_uv = 1e6*sqrt(filter_share)/preamp_gain

* StrongARM: its input pair integrates its drain noise and the input together from the strobe
* until the outputs have fallen to half the supply, where the latch takes over. Over that window the
* input-referred variance is 4kT.gamma over the integral of gm (gamma taken as 1).
reset
save v(kelvin) v(wclk) v(vddsns) v(xdut.outp) v(xdut.outn) @n.xdut.xminp.nsg13_lv_nmos[gm]
tran 5p 6.4n
let half = v(vddsns)[0]/2
let outputs = (v(xdut.outp) + v(xdut.outn))/2
meas tran strobe when v(wclk)=$&half rise=1
meas tran latch when outputs=$&half fall=1
meas tran gm_integral integ @n.xdut.xminp.nsg13_lv_nmos[gm] from=strobe to=latch
let const.gm_integral = gm_integral
let const.kelvin = v(kelvin)[0]
setplot const
let gm_integral_ff = gm_integral*1e15
let strongarm_uv = 1e6*sqrt(4*1.380649e-23*kelvin/gm_integral)/preamp_gain
let strobe_noise_mv = 1e-3*sqrt(preamp_uv^2 + strongarm_uv^2)
let with_filter_mv = 1e-3*sqrt(preamp_uv^2 + strongarm_uv^2 + filter_uv^2)
print preamp_gain preamp_uv filter_uv gm_integral_ff strongarm_uv strobe_noise_mv with_filter_mv
.endc
.end
