bias_tb: NBIAS level and settling from the IREF ramp

* supply and reference current
Vsupply vdd 0 {vdd}
Iref 0 irefsrc pwl(0 0 10n 0 12n 100u)
Rref irefsrc iref 50

Xbias iref nbias vdd 0 bias

* tail gates of the slice
Vdriver tdrv 0 0.35
Xdriver tdrv nbias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=140 as=1.2p ad=1.2p ps=8.6u pd=8.6u
Vothers toth 0 0.25
Xothers toth nbias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=160 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* estimated wire load
Cwire nbias 0 0.5p

* one unit with Vds equal to NBIAS, the mirror's ideal copy
Eunit tunit_src 0 nbias 0 1
Vunit tunit_src tunit 0
Xunit tunit nbias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

.tran 20p 300n
.control
run
meas tran nbias_final avg v(nbias) from=250n to=300n
let error = abs(v(nbias) - nbias_final)
meas tran t_in_1pct when error=0.01*nbias_final cross=last
meas tran t_in_2mv when error=2m cross=last
let settle_1pct = t_in_1pct - 10n
let settle_2mv = t_in_2mv - 10n
meas tran nbias_peak max v(nbias) from=10n to=300n
meas tran supply_current avg i(vsupply) from=250n to=300n
meas tran tail_current avg i(vothers) from=250n to=300n
meas tran unit_current avg i(vunit) from=250n to=300n
meas tran reference_gate avg v(iref) from=250n to=300n
let supply_ua = -supply_current*1e6
let unit_at_vgs_ua = unit_current*1e6
let unit_at_250mv_ua = -tail_current/160*1e6
let nbias_error_mv = (nbias_final-reference_gate)*1e3
print nbias_final nbias_error_mv settle_1pct settle_2mv nbias_peak supply_ua unit_at_vgs_ua unit_at_250mv_ua
.endc
.end
