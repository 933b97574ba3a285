* Each detector output is high while its pad is above its trip, and cross_p
* lets padn pull the padp detector up. lowp and lown are their inverses on
* vdd. The supply current is set by the resistors alone: rio and rcore to
* ground, rpad from vddio to padn, and rbias carrying the bench's bias.

.subckt det padp padn ibias dp dn lowp lown vddio vdd vss

* DETECTORS
bdp dp vss v = v(vddio, vss) * 0.5 * (1 + tanh((v(padp, vss) + {cross_p} * v(padn, vss) - {trip_p}) / 0.01))
bdn dn vss v = v(vddio, vss) * 0.5 * (1 + tanh((v(padn, vss) - {trip_n}) / 0.01))
blowp lowp vss v = v(vdd, vss) * (1 - v(dp, vss) / v(vddio, vss))
blown lown vss v = v(vdd, vss) * (1 - v(dn, vss) / v(vddio, vss))

* LOADS
rio vddio vss {r_io}
rcore vdd vss {r_core}
rpad vddio padn {r_pad}
rbias vddio ibias 100k
.ends
