bias_tb: NBIAS level and settling from the IREF ramp, timed as in the lane

* supply and reference current, IREF ramped at 0 to 2 ns as the lane does
Vsupply vdd 0 {vdd}
Iref 0 irefsrc pwl(0 0 2n 100u)
Rref irefsrc iref 50

Xbias iref nbias lineg vdd 0 bias

* tail gates of the slice
Vdriver tdrv 0 0.3
Xdriver tdrv nbias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=150 as=1.2p ad=1.2p ps=8.6u pd=8.6u
Vothers toth 0 0.25
Xothers toth nbias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=180 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* estimated wire load
Cwire nbias 0 0.5p

.tran 20p 200n
.control
run
meas tran nbias_final avg v(nbias) from=160n to=200n
let error = abs(v(nbias) - nbias_final)
meas tran t_in_1mv when error=1m cross=last
let settle_1mv_ns = t_in_1mv * 1e9
meas tran nbias_peak max v(nbias) from=2n to=200n
let overshoot_mv = (nbias_peak - nbias_final) * 1e3

* the lane's check window runs from 45 to 101 ns
meas tran window_start avg v(nbias) from=44n to=46n
meas tran window_end avg v(nbias) from=100n to=102n
let nbias_drift_mv = (window_end - window_start) * 1e3

meas tran supply_current avg i(vsupply) from=160n to=200n
meas tran driver_current avg i(vdriver) from=160n to=200n
meas tran other_current avg i(vothers) from=160n to=200n
meas tran line_vds avg v(xbias.linex) from=160n to=200n
meas tran iref_v avg v(iref) from=160n to=200n
let supply_ua = -supply_current * 1e6
let unit_at_300mv_ua = -driver_current / 150 * 1e6
let unit_at_250mv_ua = -other_current / 180 * 1e6
print iref_v nbias_final settle_1mv_ns overshoot_mv nbias_drift_mv supply_ua line_vds unit_at_300mv_ua unit_at_250mv_ua
.endc
.end
