threshold_sweep: dutysense threshold trim, the input difference at which the preamplifier balances, codes 0 to 31

.param common={vdd-0.33}

* supplies
Vsns vddsns 0 {vdd}
Vlog vddlog 0 {vdd}
Vbias vddbias 0 {vdd}

* reference current through 50 ohm, on from the operating point
IIREF 0 irefs 100u
RIREF irefs iref 50
XBIAS iref nbias lineg vddbias 0 bias

* filter inputs 50 ohm from the clock pins' common mode, the difference across them from one source
Vcm cm 0 {common}
Vdiff ckmp ckmn dc 0
Rckp ckmp cm 50
Rckn ckmn cm 50

* CHOP low, WCLK low in the dc sweeps and strobing in the current run, through 50 ohm
Vchop chops 0 0
Rchop chops chop 50
Vwclk wclks 0 dc 0 pulse(0 {vdd} 3.2n 100p 100p 3.1n 6.4n)
Rwclk wclks wclk 50

* trim lines through 50 ohm, set by the control block
Vtsign tsigns 0 0
Vtmag0 tmag0s 0 0
Vtmag1 tmag1s 0 0
Vtmag2 tmag2s 0 0
Vtmag3 tmag3s 0 0
Rtsign tsigns tsign 50
Rtmag0 tmag0s tmag0 50
Rtmag1 tmag1s tmag1 50
Rtmag2 tmag2s tmag2 50
Rtmag3 tmag3s tmag3 50

Xdut ckmp ckmn chop wclk tsign tmag0 tmag1 tmag2 tmag3 cmp nbias vddsns 0 dutysense

* logic input on CMP
Xlp cmpl cmp vddlog vddlog sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
Xln cmpl cmp 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* estimated wire load
Cwire cmp 0 5f

* filter nodes at the common mode for the current run
.ic v(xdut.firstp)={common} v(xdut.firstn)={common} v(xdut.inp)={common} v(xdut.inn)={common}

.control
set numdgt=6
op
* results live in the constants plot, so that every analysis can reach them
setplot const
let supply = op1.v(vddsns)
let balance = 0
let balance_low = 0
let balance_high = 0
let balance_zero = 0
let code = 0
while code < 32
  setplot const
  * code 16 is zero, above it TSIGN is high, and code 0 reads as code 1
  let sign = code gt 16
  let magnitude = abs(code - 16)
  if code = 0
    let magnitude = 15
  end
  let bit3 = floor(magnitude/8)
  let bit2 = floor((magnitude - 8*bit3)/4)
  let bit1 = floor((magnitude - 8*bit3 - 4*bit2)/2)
  let bit0 = magnitude - 8*bit3 - 4*bit2 - 2*bit1
  alter vtsign dc = sign*supply
  alter vtmag0 dc = bit0*supply
  alter vtmag1 dc = bit1*supply
  alter vtmag2 dc = bit2*supply
  alter vtmag3 dc = bit3*supply
  dc vdiff -40m 40m 0.5m
  let preamp = v(xdut.prep) - v(xdut.pren)
  let input = v(xdut.inp) - v(xdut.inn)
  meas dc crossing find input when preamp=0
  let const.balance = crossing
  setplot const
  if code = 1
    let balance_low = balance
  end
  if code = 16
    let balance_zero = balance
  end
  if code = 31
    let balance_high = balance
  end
  let threshold_mv = -1e3*balance
  echo threshold_code $&code mv $&threshold_mv
  let code = code + 1
end

* zero magnitude with TSIGN high must read as code 16, which has TSIGN low
setplot const
alter vtsign dc = supply
alter vtmag0 dc = 0
alter vtmag1 dc = 0
alter vtmag2 dc = 0
alter vtmag3 dc = 0
dc vdiff -40m 40m 0.5m
let preamp = v(xdut.prep) - v(xdut.pren)
let input = v(xdut.inp) - v(xdut.inn)
meas dc crossing find input when preamp=0
let const.balance = crossing
setplot const
let zero_sign_uv = -1e6*(balance - balance_zero)
print zero_sign_uv

* headroom at the balance of the two full codes: the preamplifier's pair and the largest trim cell,
* Vds less Vdsat (the model's vsat)
setplot const
let pair_margin = 1
let cell_margin = 1
let ones_low = 0
let ones_high = 0
let current_low = 0
let current_high = 0
foreach full 1 31
  setplot const
  let sign = $full gt 16
  alter vtsign dc = sign*supply
  alter vtmag0 dc = supply
  alter vtmag1 dc = supply
  alter vtmag2 dc = supply
  alter vtmag3 dc = supply
  if $full = 1
    alter vdiff dc = balance_low
  else
    alter vdiff dc = balance_high
  end
  op
  let margin_p = @n.xdut.xmprep.nsg13_lv_nmos[vsat]
  let margin_n = @n.xdut.xmpren.nsg13_lv_nmos[vsat]
  let margin_cell = @n.xdut.xmtrimcell3.nsg13_lv_pmos[vsat]
  setplot const
  let pair_margin = min(pair_margin, min(op.margin_p, op.margin_n))
  let cell_margin = min(cell_margin, op.margin_cell)

  * supply current and decisions over strobes, zero input: the trim alone sets CMP
  alter vdiff dc = 0
  tran 50p 28.7n
  meas tran supply_current avg i(vsns) from=9.6n to=28.8n
  let decision = v(cmp)[length(v(cmp)) - 1] gt supply/2
  setplot const
  if $full = 1
    let ones_low = tran.decision
    let current_low = -tran.supply_current
  else
    let ones_high = tran.decision
    let current_high = -tran.supply_current
  end
end
setplot const
let pair_margin_mv = 1e3*pair_margin
let cell_margin_mv = 1e3*cell_margin
let current_ua = 1e6*max(current_low, current_high)
print pair_margin_mv cell_margin_mv ones_low ones_high current_ua
.endc
.end
