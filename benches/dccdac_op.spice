dccdac operating point at code 128: the LSB line's reference and PMOS mirror against the bias line

* supplies, and the reference current through 50 ohm
VBIAS VDDBIAS 0 {vdd}
VCLK VDDCLK 0 {vdd}
IIREF 0 IREFS 100u
RIREF IREFS IREF 50
XBIAS IREF NBIAS LINEG VDDBIAS 0 bias
* estimated wire load
CWNBIAS NBIAS 0 50f
CWLINEG LINEG 0 20f

* bench clock held at its crossing, so the first stage splits its current evenly
VCKP CKPS 0 {vdd-0.3}
VCKN CKNS 0 {vdd-0.3}
RCKP CKPS CKP 50
RCKN CKNS CKN 50

* trim code lines decoded from the swept code, through 50 ohm
VCODE CODE 0 128
BMAG MAGNITUDE 0 V = floor(v(code) + 0.5) > 127.5 ? floor(v(code) + 0.5) - 128 : min(128 - floor(v(code) + 0.5), 127)
BUNITS UNITS 0 V = floor(v(magnitude) / 16 + 0.01)
BREST REST 0 V = v(magnitude) - 16 * v(units)
BT0 DCCT0S 0 V = v(units) > 0.5 ? v(vddclk) : 0
BT1 DCCT1S 0 V = v(units) > 1.5 ? v(vddclk) : 0
BT2 DCCT2S 0 V = v(units) > 2.5 ? v(vddclk) : 0
BT3 DCCT3S 0 V = v(units) > 3.5 ? v(vddclk) : 0
BT4 DCCT4S 0 V = v(units) > 4.5 ? v(vddclk) : 0
BT5 DCCT5S 0 V = v(units) > 5.5 ? v(vddclk) : 0
BT6 DCCT6S 0 V = v(units) > 6.5 ? v(vddclk) : 0
BB0 DCCB0S 0 V = floor(v(rest) / 1 + 0.01) - 2 * floor(v(rest) / 2 + 0.01) > 0.5 ? v(vddclk) : 0
BB1 DCCB1S 0 V = floor(v(rest) / 2 + 0.01) - 2 * floor(v(rest) / 4 + 0.01) > 0.5 ? v(vddclk) : 0
BB2 DCCB2S 0 V = floor(v(rest) / 4 + 0.01) - 2 * floor(v(rest) / 8 + 0.01) > 0.5 ? v(vddclk) : 0
BB3 DCCB3S 0 V = floor(v(rest) / 8 + 0.01) - 2 * floor(v(rest) / 16 + 0.01) > 0.5 ? v(vddclk) : 0
BSG SIGNS 0 V = floor(v(code) + 0.5) > 127.5 ? v(vddclk) : 0
RT0 DCCT0S DCCT0 50
RT1 DCCT1S DCCT1 50
RT2 DCCT2S DCCT2 50
RT3 DCCT3S DCCT3 50
RT4 DCCT4S DCCT4 50
RT5 DCCT5S DCCT5 50
RT6 DCCT6S DCCT6 50
RB0 DCCB0S DCCB0 50
RB1 DCCB1S DCCB1 50
RB2 DCCB2S DCCB2 50
RB3 DCCB3S DCCB3 50
RSG SIGNS SIGN 50

* DAC into the clock buffer, output currents through 0 V probes
XDAC DCCT0 DCCT1 DCCT2 DCCT3 DCCT4 DCCT5 DCCT6 DCCB0 DCCB1 DCCB2 DCCB3 SIGN OUTP OUTN NBIAS LINEG VDDCLK 0 dccdac
VOUTP DACP OUTP 0
VOUTN DACN OUTN 0
XBUF CKP CKN DACP DACN CK CKB NBIAS VDDCLK 0 clkbuf
* estimated wire loads, as in clkmux and the lane
CWDP DACP 0 5f
CWDN DACN 0 5f
CWCK CK 0 55f
CWCKB CKB 0 55f

.options method=gear reltol=1e-3
.control
op
print @n.xbias.xmline.nsg13_lv_nmos[ids] @n.xbias.xmline.nsg13_lv_nmos[vds]
print @n.xdac.xref.nsg13_lv_nmos[ids] @n.xdac.xref.nsg13_lv_nmos[vds]
print @n.xdac.xpm.nsg13_lv_pmos[ids] @n.xdac.xpm.nsg13_lv_pmos[vds] @n.xdac.xpm.nsg13_lv_pmos[vdss]
print v(xdac.pref) v(xdac.ncas) v(xdac.nlsb)
.endc
