* The detector block's outputs are high while their pads are above 0.9 V.
* cmp_out crosses half of vddio exactly where padp - padn reaches the skew,
* which runs linearly from skew_0 at 0 V common mode to skew_300 at 0.3 V,
* and never drops below cmp_floor of vddio. armed follows arm linearly, so
* the load and cmp_out are fully on at arm = vddio and off at arm = 0.
* cmp_ready is armed delayed by ready_delay, gated by ready_gate, by SE0
* (dp and dn low) and by cmp_out low, and crosses half of vddio exactly
* when the delayed armed does. ready_floor and fire2_floor hold cmp_ready
* and fire2 up to that fraction of vddio.
* The supply current is set by the resistors alone: rio and rcore to
* ground and rbias carrying the bench's bias in the detector block, and
* r_cmp_io from vddio to ground while armed in the comparator.

.subckt det padp padn ibias dp dn lowp lown vddio vdd vss

* DETECTORS
bdp dp vss v = v(vddio, vss) * 0.5 * (1 + tanh((v(padp, vss) - 0.9) / 0.001))
bdn dn vss v = v(vddio, vss) * 0.5 * (1 + tanh((v(padn, vss) - 0.9) / 0.001))
blowp lowp vss v = v(vdd, vss) * (1 - v(dp, vss) / v(vddio, vss))
blown lown vss v = v(vdd, vss) * (1 - v(dn, vss) / v(vddio, vss))

* LOADS
rio vddio vss {r_io}
rcore vdd vss {r_core}
rbias vddio ibias 100k
.ends

.subckt cmp padp padn dp dn arm clear pgood ibias out ready fire2 end_latch vddio vss

* COMPARATOR
barmed armed vss v = min(max(v(arm, vss) / v(vddio, vss), 0), 1)
bskew skew vss v = {skew_0} + ({skew_300} - {skew_0}) * (v(padp, vss) + v(padn, vss)) / 0.6
bcmp out vss v = v(vddio, vss) * max(v(armed, vss) * 0.5 * (1 + tanh((v(padp, vss) - v(padn, vss) - v(skew, vss)) / {cmp_width})), {cmp_floor})

* READY AND FIRE
* The line is LTRA, as in the guard's stand-ins, and ends in its own
* impedance, so its output is its input delayed.
oline_ready armed vss late vss delay_ready
rend_ready late vss 50
bse0 se0 vss v = (1 - v(dp, vss) / v(vddio, vss)) * (1 - v(dn, vss) / v(vddio, vss))
blow low vss v = 0.5 * (1 - tanh((v(out, vss) / v(vddio, vss) - 0.5) / 0.001))
bready ready vss v = v(vddio, vss) * max({ready_gate} * v(late, vss) * v(se0, vss) * v(low, vss), {ready_floor})
bfire2 fire2 vss v = v(vddio, vss) * max(v(out, vss) * v(ready, vss) / (v(vddio, vss) * v(vddio, vss)), {fire2_floor})
bend end_latch vss v = 0
.model delay_ready ltra r=0 g=0 l={50 * ready_delay} c={ready_delay / 50} len=1

* LOADS
bcmp_io vddio vss i = v(armed, vss) * v(vddio, vss) / {r_cmp_io}
.ends
