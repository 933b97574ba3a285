* Each detector output is high while its pad is above its trip, and cross_p
* lets padn pull the padp detector up. The fire path compares the pads again
* at the trips moved up by fire_shift_p and fire_shift_n, delays each side by
* its own line and pulses fire1 for fire_width once the OR of the delayed
* sides falls. fire1 then crosses half of vddio when the OR does, so the
* stand-in adds no switching time to the line delays. fire_gate scales the
* pulse, no pulse comes after fire_stop, and fire1 never drops below
* fire_level of vddio. An OR that is high for less than fire_width gives a
* second, shorter pulse fire_width later.
* The upper detectors mark each pad above upper_trip, and driven is their
* OR. Nothing in the stand-in reads them.
* The comparator trips where padp - padn crosses cmp_skew and is delayed
* by cmp_delay_1 before cmp_switch and by cmp_delay_2 after it, so each
* two-bit EOP has its own delay. Its decision is held low in the transient
* until cmp_hold_1 or cmp_hold_2. The comparator is armed cmp_wake after
* arm rises and disarmed as arm falls, or with arm_keep 1 it stays armed
* once ready. cmp_ready is set while the armed comparator is low with both
* pads below se0_level and falls as it is disarmed. fire2 is cmp_out times
* the ready state, so it crosses half of vddio when cmp_out does, and from
* fire2_level_from to fire2_level_to it never drops below fire2_level of
* vddio. end_latch is set by the same product with a time constant of
* end_set_time and cleared by clear high or pgood low with one of
* end_clear_time. cmp_ready settles in 0.1 ns.
* pgood follows vddio. The supply current is set by the resistors alone:
* rio and rcore to ground and rpad from vddio to padn.

.subckt guard padp padn clk en trim5 trim4 trim3 trim2 trim1 trim0 cal arm clear slow vddio vdd vss

bpgood pgood vss v = v(vddio, vss)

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

* UPPER DETECTORS
bup_p up_p vss v = 0.5 * (1 + tanh((v(padp, vss) - {upper_trip}) / 0.01))
bup_n up_n vss v = 0.5 * (1 + tanh((v(padn, vss) - {upper_trip}) / 0.01))
bhigh_p high_p vss v = v(vddio, vss) * v(up_p, vss)
bhigh_n high_n vss v = v(vddio, vss) * v(up_n, vss)
bdriven driven vss v = v(vddio, vss) * (1 - (1 - v(up_p, vss)) * (1 - v(up_n, vss)))

* COMPARATOR
* In a DC sweep ngspice gives time the sweep value, so the holds here and
* the fire2 floor below act only below 10 us, which the DC sweeps of the
* decks pass after their first point.
barm arm_in vss v = 0.5 * (1 + tanh((v(arm, vss) - 0.5 * v(vddio, vss)) / 0.05))
oline_wake arm_in vss woken vss delay_wake
rend_wake woken vss 50
barmed armed vss v = max(v(arm_in, vss) * v(woken, vss), {arm_keep} * 0.5 * (1 + tanh((v(ready, vss) - 0.5) / 0.05)))
btrip trip vss v = 0.5 * (1 + tanh((v(padp, padn) - {cmp_skew}) / 0.001))
oline_cmp1 trip vss late1 vss delay_cmp1
rend_cmp1 late1 vss 50
oline_cmp2 trip vss late2 vss delay_cmp2
rend_cmp2 late2 vss 50
bdecide decide vss v = (time < {cmp_switch}
+ ? v(late1, vss) * (time > 0 && time < 10u && time < {cmp_hold_1} ? 0 : 1)
+ : v(late2, vss) * (time > 0 && time < 10u && time < {cmp_hold_2} ? 0 : 1))
bcmp cmp vss v = v(armed, vss) * v(decide, vss)
bcmp_out cmp_out vss v = v(vddio, vss) * v(cmp, vss)
.model delay_wake ltra r=0 g=0 l={50 * cmp_wake} c={cmp_wake / 50} len=1
.model delay_cmp1 ltra r=0 g=0 l={50 * cmp_delay_1} c={cmp_delay_1 / 50} len=1
.model delay_cmp2 ltra r=0 g=0 l={50 * cmp_delay_2} c={cmp_delay_2 / 50} len=1

* READY AND END LATCH
* Each state node integrates its set and reset terms into 100 fF, and
* 10 Mohm settles it low where neither term acts.
bse0 se0 vss v = 0.25 * (1 - tanh((v(padp, vss) - {se0_level}) / 0.01)) * (1 - tanh((v(padn, vss) - {se0_level}) / 0.01))
bready vss ready i = 1m * (v(armed, vss) * v(se0, vss) * (1 - v(decide, vss)) * (1 - v(ready, vss))
+ - (1 - v(armed, vss)) * v(ready, vss))
cready ready vss 100f
rready ready vss 10meg
bcmp_ready cmp_ready vss v = v(vddio, vss) * v(ready, vss)
bfire2 fire2 vss v = v(vddio, vss) * max(v(cmp, vss) * v(ready, vss),
+ (time < 10u && time >= {fire2_level_from} && time < {fire2_level_to} ? {fire2_level} : 0))
bclear reset vss v = 1 - 0.25 * (1 - tanh((v(clear, vss) - 0.5 * v(vddio, vss)) / 0.05))
+ * (1 + tanh((v(pgood, vss) - 0.5 * v(vddio, vss)) / 0.05))
bend vss ended i = 100f * (v(cmp, vss) * v(ready, vss) * (1 - v(reset, vss)) * (1 - v(ended, vss)) / {end_set_time}
+ - v(reset, vss) * v(ended, vss) / {end_clear_time})
cended ended vss 100f
rended ended vss 10meg
bend_latch end_latch vss v = v(vddio, vss) * v(ended, vss)

* LOADS
rio vddio vss {r_io}
rcore vdd vss {r_core}
rpad vddio padn {r_pad}
rslow slow vss 1meg
cpadp padp vss {c_padp}
.ends
