* cmp_out crosses half of vddio exactly where padp - padn reaches the skew,
* which runs linearly from skew_0 at 0 V common mode to skew_300 at 0.3 V,
* and never drops below cmp_floor of vddio. armed follows arm linearly, so
* the loads and cmp_out are fully on at arm = vddio and off at arm = 0.
* cmp_ready is armed delayed by ready_delay, gated by ready_gate, by SE0
* (both pads under 0.9 V) and by cmp_out low, and crosses half of vddio
* exactly when the delayed armed does. ready_floor and fire2_floor hold
* cmp_ready and fire2 up to that fraction of vddio.
* The supply current is set by the resistors alone: rio and rcore to
* ground, rbias carrying the bench's bias, and r_cmp_io and r_cmp_core
* from the supplies to ground while armed.

.subckt guard padp padn clk en trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] cal ibias_det pgood arm clear slow vddio vdd vss

* COMPARATOR
barmed armed vss v = min(max(v(arm, vss) / v(vddio, vss), 0), 1)
bskew skew vss v = {skew_0} + ({skew_300} - {skew_0}) * (v(padp, vss) + v(padn, vss)) / 0.6
bcmp cmp_out vss v = v(vddio, vss) * max(v(armed, vss) * 0.5 * (1 + tanh((v(padp, vss) - v(padn, vss) - v(skew, vss)) / {cmp_width})), {cmp_floor})

* READY AND FIRE
* The line is LTRA, as in the guard's stand-ins, and ends in its own
* impedance, so its output is its input delayed.
oline_ready armed vss late vss delay_ready
rend_ready late vss 50
bse0 se0 vss v = 0.25 * (1 - tanh((v(padp, vss) - 0.9) / 0.001)) * (1 - tanh((v(padn, vss) - 0.9) / 0.001))
blow low vss v = 0.5 * (1 - tanh((v(cmp_out, vss) / v(vddio, vss) - 0.5) / 0.001))
bready cmp_ready vss v = v(vddio, vss) * max({ready_gate} * v(late, vss) * v(se0, vss) * v(low, vss), {ready_floor})
bfire2 fire2 vss v = v(vddio, vss) * max(v(cmp_out, vss) * v(cmp_ready, vss) / (v(vddio, vss) * v(vddio, vss)), {fire2_floor})
.model delay_ready ltra r=0 g=0 l={50 * ready_delay} c={ready_delay / 50} len=1

* LOADS
rio vddio vss {r_io}
rcore vdd vss {r_core}
rbias vddio ibias_det 100k
bcmp_io vddio vss i = v(armed, vss) * v(vddio, vss) / {r_cmp_io}
bcmp_core vdd vss i = v(armed, vss) * v(vdd, vss) / {r_cmp_core}
rslow slow vss 1meg
.ends
