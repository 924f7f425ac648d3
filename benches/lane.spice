Lane: PRBS7 from tx_logic through every block, pads, channel and far-end receiver, 42 % bench clock
.include circuits/lane.spice

.param duty=0.42 period=800p edge=50p
.param ramp={edge/0.6}

* block supplies
vvddbias vddbias 0 {vdd}
vvddclk vddclk 0 {vdd}
vvddmux vddmux 0 {vdd}
vvddsns vddsns 0 {vdd}
vvdddiv vdddiv 0 {vdd}
vvddc2c vddc2c 0 {vdd}
vvdddvc vdddvc 0 {vdd}
vvddtree vddtree 0 {vdd}
vvddlat vddlat 0 {vdd}
vvddpre vddpre 0 {vdd}
vvdddrv vdddrv 0 {vdd}
vvddpad vddpad 0 {vdd}

* bench clock through 50 ohm
vckp ckps 0 pulse({vdd-0.6} {vdd} 1n {ramp} {ramp} {duty*period-ramp} {period})
vckn ckns 0 pulse({vdd} {vdd-0.6} 1n {ramp} {ramp} {duty*period-ramp} {period})
rckp ckps ckp 50
rckn ckns ckn 50

* reference current and reset through 50 ohm
* IREF is on in the operating point, so the bias line and every tail start at their values. RST falls
* at 2 ns, as the divider's CK625 starts (1.6 to 2.3 ns), and the code reaches the DCC lines at 18 to
* 21 ns.
iiref 0 irefs dc 100u
riref irefs iref 50
vrst rsts 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rrst rsts rst 50

* the slice
xlane ckp ckn iref rst ser0 ser1 ser2 ser3 ser4 ser5 ser6 ser7 ck312 wclk chop cmp
+ dcct0 dcct1 dcct2 dcct3 dcct4 dcct5 dcct6 dccb0 dccb1 dccb2 dccb3 sign
+ tsign tmag0 tmag1 tmag2 tmag3
+ posts0 posts1 posts2 posts3 drven
+ padp padn
+ vddbias vddclk vddmux vddsns vdddiv vddc2c vdddvc vddtree vddlat vddpre vdddrv vddpad 0 lane

* channel and far-end receiver
xchannel padp padn farp farn channel
rfar farp farn 100
cfarp farp 0 200f
cfarn farn 0 200f

* logic: tx_logic in d_cosim, compiled into the run folder as tx_cosim.vvp
acosim_in [ck312 rst cmp] [dck312 drst dcmp] cosim_adc
acosim [dck312 drst dcmp]
+ [dser0 dser1 dser2 dser3 dser4 dser5 dser6 dser7 dwclk
+ dsignb ddcct0 ddcct1 ddcct2 ddcct3 ddcct4 ddcct5 ddcct6 ddccb0 ddccb1 ddccb2 ddccb3 dchop
+ dtsignb dtmag0 dtmag1 dtmag2 dtmag3
+ dposts0 dposts1b dposts2b dposts3b ddrvenb]
+ cosim_logic
acosim_out
+ [dser0 dser1 dser2 dser3 dser4 dser5 dser6 dser7 dwclk
+ dsign ddcct0 ddcct1 ddcct2 ddcct3 ddcct4 ddcct5 ddcct6 ddccb0 ddccb1 ddccb2 ddccb3 dchop
+ dtsign dtmag0 dtmag1 dtmag2 dtmag3
+ dposts0 dposts1 dposts2 dposts3 ddrven]
+ [ser0 ser1 ser2 ser3 ser4 ser5 ser6 ser7 wclk
+ sign dcct0 dcct1 dcct2 dcct3 dcct4 dcct5 dcct6 dccb0 dccb1 dccb2 dccb3 chop
+ tsign tmag0 tmag1 tmag2 tmag3
+ posts0 posts1 posts2 posts3 drven]
+ cosim_dac

* The lines that reset high (SIGN, TSIGN, POSTS1 to POSTS3 for post code 12, DRVEN) leave the wrapper
* inverted, and these gates invert them back. In the operating point, where d_cosim gives 0 on every
* output, they put the reset levels on the lines, so the driver's tails are on from the start.
ainvsign dsignb dsign cosim_invert
ainvtsign dtsignb dtsign cosim_invert
ainvposts1 dposts1b dposts1 cosim_invert
ainvposts2 dposts2b dposts2 cosim_invert
ainvposts3 dposts3b dposts3 cosim_invert
ainvdrven ddrvenb ddrven cosim_invert

* Both thresholds sit at vdd/2 because an unknown level would reach Icarus as x, and 0-x-1 clocks a
* flop twice. Every bridge and gate delay is 1 ps instead of the 1 ns default, so that the wrapper's
* delays are the only clock-to-output.
.model cosim_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model cosim_logic d_cosim simulation="ivlng" sim_args=["./tx_cosim.vvp"] delay=1p
.model cosim_invert d_inverter rise_delay=1p fall_delay=1p
.model cosim_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=80p t_fall=80p

.save v(padp) v(padn) v(farp) v(farn) v(ck312) v(wclk) v(cmp) v(chop) v(rst)
+ v(xlane.ck) v(xlane.ckb) v(xlane.mainp) v(xlane.mainn) v(xlane.d625) v(xlane.d625b) v(xlane.ck625)
+ v(xlane.e) v(xlane.o) v(xlane.nbias)
+ v(sign) v(dcct0) v(dcct1) v(dcct2) v(dcct3) v(dcct4) v(dcct5) v(dcct6)
+ v(dccb0) v(dccb1) v(dccb2) v(dccb3) v(drven) v(tsign) v(tmag0) v(tmag1) v(tmag2) v(tmag3)
+ v(posts0) v(posts1) v(posts2) v(posts3)
+ i(vvddbias) i(vvddclk) i(vvddmux) i(vvddsns) i(vvdddiv) i(vvddc2c) i(vvdddvc) i(vvddtree) i(vvddlat)
+ i(vvddpre) i(vvdddrv) i(vvddpad)
.options method=gear reltol=1e-3

* 60 ns of start-up, then 131 UI: the 128 bits checked (every PRBS7 pattern once) and a margin for the
* sampling phase
* ngspice puts trtol at 1 in any deck with XSPICE devices. We set its usual 7, which takes 6 to 10 % fewer
* steps here and moves the eye by 0.3 % and even/odd by 0.1 ps, less than halving the step does.
.control
set filetype=binary
set xtrtol=7
tran 10p 112.4n
write lane.raw all
.endc

.end
