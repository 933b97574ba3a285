* Each detector output is high while its pad is above its trip, and cross_p
* lets padn pull the padp detector up. The fire path compares the pads again
* at the trips moved up by fire_shift_p and fire_shift_n, delays each side by
* its own line and pulses fire1 for fire_width once the OR of the delayed
* sides falls. fire1 then crosses half of vddio when the OR does, so the
* stand-in adds no switching time to the line delays. fire_gate scales the
* pulse, no pulse comes after fire_stop, and fire1 never drops below
* fire_level of vddio. An OR that is high for less than fire_width gives a
* second, shorter pulse fire_width later.
* The supply current is set by the resistors alone: rio and rcore to
* ground, rpad from vddio to padn, and rbias carrying the bench's bias.

.subckt guard padp padn clk en trim5 trim4 trim3 trim2 trim1 trim0 cal ibias_det driven pgood slow vddio vdd vss

* DETECTORS
bdp dp vss v = v(vddio, vss) * 0.5 * (1 + tanh((v(padp, vss) + {cross_p} * v(padn, vss) - {trip_p}) / 0.01))
bdn dn vss v = v(vddio, vss) * 0.5 * (1 + tanh((v(padn, vss) - {trip_n}) / 0.01))

* FIRE PATH
* The lines are LTRA, because the T element stalls in the system testbench
* at its 20 ps step. Each ends in its own impedance, so its output is its
* input delayed.
bside_p side_p vss v = 0.5 * (1 + tanh((v(padp, vss) - ({trip_p} + {fire_shift_p})) / 0.01))
bside_n side_n vss v = 0.5 * (1 + tanh((v(padn, vss) - ({trip_n} + {fire_shift_n})) / 0.01))
oline_p side_p vss late_p vss delay_p
rend_p late_p vss 50
oline_n side_n vss late_n vss delay_n
rend_n late_n vss 50
beither either vss v = 1 - (1 - v(late_p, vss)) * (1 - v(late_n, vss))
oline_width either vss held vss delay_width
rend_width held vss 50
bfire fire1 vss v = v(vddio, vss) * max({fire_gate} * (time < {fire_stop} ? 1 : 0) * (1 - v(either, vss)) * v(held, vss), {fire_level})
.model delay_p ltra r=0 g=0 l={50 * fire_delay_p} c={fire_delay_p / 50} len=1
.model delay_n ltra r=0 g=0 l={50 * fire_delay_n} c={fire_delay_n / 50} len=1
.model delay_width ltra r=0 g=0 l={50 * fire_width} c={fire_width / 50} len=1

* LOADS
rio vddio vss {r_io}
rcore vdd vss {r_core}
rpad vddio padn {r_pad}
rbias vddio ibias_det 100k
rslow slow vss 1meg
cpadp padp vss {c_padp}
.ends
