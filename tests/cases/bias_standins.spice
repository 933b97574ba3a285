* The level shifters pass each trim bit to vddio while vdd_ok is high. The
* replica's slow is high when the code on tio is above slow_above, so the
* search finds slow_above.
* The bias block sinks i_det (1 + trim_gain (c - 32)) from ibias_det while
* en is above en_on, where c is the code on tio. The current rises linearly
* from 0 at vddio = knee_low to its full value at knee_high, and in the
* transient it is scaled by 1 - settle_dev exp(-t / settle_tau). With en
* low it is i_off. rio and rcore load the supplies.
* vdd_ok is ok_gain vddio once vdd is above ok_vdd. pgood reads pg_level
* of vddio once vddio is above pg_io, delayed by io_delay, and vdd is above
* ok_vdd with en high, delayed by core_delay. With en low it reads pg_off
* of vddio. From blip_from to blip_to of the transient it reads blip_level
* of vddio instead.
* In the DC sweep pgood reads sweep_level of vddio where it is high, it is
* also high from glitch_low to glitch_high and low from short1_low to
* short1_high and from short2_low to short2_high, and the current is scaled
* by 1 + sweep_dev. From stop_at a source overflows, so the transient
* stops there.
* Each supply threshold is a tanh step io_edge or vdd_edge wide.

* ngspice gives time the sweep value of the point before in a DC sweep, 0 in
* op, so the sweep terms act from the second point of the vddio sweep on and
* never in op or in the transient, which ends at 6 us.
.func edge(x, width) {0.5 * (1 + tanh(x / width))}
.func band(x, low, high) {edge(x - low, 1m) * edge(high - x, 1m)}
.func bit(x, rail) {edge(x - rail / 2, 10m)}
.func tcode(b0, b1, b2, b3, b4, b5, rail) {bit(b0, rail) + 2 * bit(b1, rail) + 4 * bit(b2, rail)
+ + 8 * bit(b3, rail) + 16 * bit(b4, rail) + 32 * bit(b5, rail)}
.func knee(x, low, high) {min(max((x - low) / (high - low), 0), 1)}

.subckt trim_shift trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] vdd_ok tio[5] tio[4] tio[3] tio[2] tio[1] tio[0] vddio vdd vss
btio0 tio[0] vss v = v(vddio, vss) * bit(v(trim[0], vss), v(vdd, vss)) * bit(v(vdd_ok, vss), v(vddio, vss))
btio1 tio[1] vss v = v(vddio, vss) * bit(v(trim[1], vss), v(vdd, vss)) * bit(v(vdd_ok, vss), v(vddio, vss))
btio2 tio[2] vss v = v(vddio, vss) * bit(v(trim[2], vss), v(vdd, vss)) * bit(v(vdd_ok, vss), v(vddio, vss))
btio3 tio[3] vss v = v(vddio, vss) * bit(v(trim[3], vss), v(vdd, vss)) * bit(v(vdd_ok, vss), v(vddio, vss))
btio4 tio[4] vss v = v(vddio, vss) * bit(v(trim[4], vss), v(vdd, vss)) * bit(v(vdd_ok, vss), v(vddio, vss))
btio5 tio[5] vss v = v(vddio, vss) * bit(v(trim[5], vss), v(vdd, vss)) * bit(v(vdd_ok, vss), v(vddio, vss))
.ends

.subckt bias en tio[5] tio[4] tio[3] tio[2] tio[1] tio[0] ibias_det pgood pgood_lv vdd_ok vddio vdd vss

* CONDITIONS
bsweep sweep vss v = time > 1m ? 1 : 0
btran tran vss v = time > 0 && time < 1m ? 1 : 0
benable enable vss v = edge(v(en, vss) - {en_on}, 10m)
bio io vss v = edge(v(vddio, vss) - {pg_io}, {io_edge})
bcore core vss v = edge(v(vdd, vss) - {ok_vdd}, {vdd_edge}) * v(enable, vss)
bvdd_ok vdd_ok vss v = {ok_gain} * v(vddio, vss) * edge(v(vdd, vss) - {ok_vdd}, {vdd_edge})

* DELAYS
* Each line ends in its own impedance, so its output is its input delayed.
oline_io io vss io_late vss delay_io
rend_io io_late vss 50
oline_core core vss core_late vss delay_core
rend_core core_late vss 50
.model delay_io ltra r=0 g=0 l={50 * io_delay} c={io_delay / 50} len=1
.model delay_core ltra r=0 g=0 l={50 * core_delay} c={core_delay / 50} len=1

* POWER GOOD
bgood good vss v = {pg_level} * v(io_late, vss) * v(core_late, vss) + {pg_off} * (1 - v(enable, vss))
bgood_dc good_dc vss v = {sweep_level} * max(v(io, vss) * v(core, vss), band(v(vddio, vss), {glitch_low}, {glitch_high}))
+ * (1 - band(v(vddio, vss), {short1_low}, {short1_high})) * (1 - band(v(vddio, vss), {short2_low}, {short2_high}))
bpgood pgood vss v = v(vddio, vss) * (v(sweep, vss) > 0.5 ? v(good_dc, vss)
+ : time > {blip_from} && time < {blip_to} && v(tran, vss) > 0.5 ? {blip_level} : v(good, vss))
bpgood_lv pgood_lv vss v = v(vdd, vss) * v(pgood, vss) / max(v(vddio, vss), 1m)

* DETECTOR CURRENT
bcode code vss v = tcode(v(tio[0], vss), v(tio[1], vss), v(tio[2], vss), v(tio[3], vss), v(tio[4], vss), v(tio[5], vss), v(vddio, vss))
bsettle settle vss v = v(tran, vss) > 0.5 ? 1 - {settle_dev} * exp(-time / {settle_tau}) : 1 + {sweep_dev} * v(sweep, vss)
bdet ibias_det vss i = {i_det} * (1 + {trim_gain} * (v(code, vss) - 32)) * knee(v(vddio, vss), {knee_low}, {knee_high})
+ * v(enable, vss) * v(settle, vss) + {i_off} * (1 - v(enable, vss))

* LOADS
rio vddio vss {r_io}
rcore vdd vss {r_core}

* EARLY STOP
bstop stop vss v = time > {stop_at} && time < 1m ? 1e300 * 1e300 : 0
.ends

.subckt trimcal clk cal rst_b tio[5] tio[4] tio[3] tio[2] tio[1] tio[0] vdd_ok slow vddio vdd vss
bslow slow vss v = v(vdd, vss) * u(tcode(v(tio[0], vss), v(tio[1], vss), v(tio[2], vss), v(tio[3], vss), v(tio[4], vss),
+ v(tio[5], vss), v(vddio, vss)) - {slow_above} - 0.5)
.ends
