Design review
=============

Letkick watches both pads of a full-speed pair and answers the two single-ended edges of the EOP with a shaped, current-limited charge. Scenario 1 (J to SE0) injects into both pads, and scenario 2 (SE0 to J) drains padp and injects into padn. This note keeps every fault found against that design, the rule that closes it, and the check that holds it.

The nine primitive generators (doc/library.md), the system testbench with its disabled reference, and the guard's detector, upper detector, window, comparator and bias blocks, the trim code's level shifters and the RC replica in the top schematic exist (doc/guard.md). Most checks named here are still to come. Each of those stands in the pending list under the key given in the last column, and a row leaves that list only when its check has run and passed.

Findings of the design review
-----------------------------

The twelve findings of "Design review of the Letkick plan" were all fixed in the plan ("Letkick architecture", sections Operation, Figures and Planted faults) without easing any requirement. The numbers follow that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 32 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At tt with 4 ns edges the scenario-2 legs were released about 8 ns into the edge, while the overshoot peaks near 18 ns. A profile that short cut the excess by about 19%, against the 40% required.
     - high
     - The padp sink and padn source legs stay at full current for at least 20 ns after the comparator trip, timed by the trimmed time base. They are released over their RC only after that hold and after the upper detector has seen padp above 2.5 V.
     - Not yet. overshoot_cut at 4 ns and the stretch row drain_hold on the eop testbench, Release 2 (guard:spec:overshoot_cut, plan:stretch:drain_hold).
   * - 2
     - A long-channel pull-up of a few uA needs 10 to 20 ns to lift the detector output to the level-down threshold, and the falling pad drags the node back. The undershoot peaks 8 ns after the crossing, so the injection came too late. A 400 mV trip cannot be had at speed with a g5v0d10v5 input, which would sit deep in subthreshold.
     - high
     - The detector node is kept small and its pull-up is starved by a mirrored bias of a few uA, so the ratio sets the trip and the bias sets the speed. The tt trip is aimed at 0.5 to 0.8 V. The path from the Vt1 crossing to 50% of the source-leg limit gets 4 ns at ss_cold_low.
     - In part by the ratioed inverter testbench, which prints the trip (ratioed.trip_mv, stretch row detector_trip) and the delay to a level-down threshold on a ramp falling to -0.7 V (ratioed.delay_ns). The detector and window of the guard fire within 1.10 to 1.62 ns of the trip crossing at the CI corners (eop.fire1_ns, doc/guard.md). The path to the leg current waits for undershoot_cut and the stretch row scenario1_latency, Release 2 (guard:spec:undershoot_cut, plan:stretch:scenario1_latency).
   * - 3
     - The XNOR pulsed on both edges of the OR. At the SE0-to-J edge it fed padp while the sink drained it, and in a one-bit EOP it injected into an overshooting padp. On an empty port or a detach the decaying pad fired the legs, the charge lifted the pads back over the trip, and the cycle repeated about every 0.9 us.
     - high
     - The pulse is gated to the falling edge of the OR and needs the upper detector to have seen padp above 2.5 V within the last 30 ns. After a fire the window is held off until J returns, and the padp source leg is blocked while the FSM is armed.
     - Not yet. dribble_no_harm on the one-bit EOP of the eop testbench and detach_quiet on the detach testbench, Release 2 (guard:spec:dribble_no_harm, guard:spec:detach_quiet).
   * - 4
     - An RC ramp on the switch gate gives a fall no more than about 2.2 times its rise at tt, where the calibrated profile needs 7.5. Sized for the slow fall, the switch never turned on inside the window. A window figure taken at the gate node read within 1% while the real release moved by -23% to +32%.
     - high
     - The switch turns on through a low-resistance path and is released through the trimmed RC. rcwin.window_ns is taken on the leg current, from the fire edge to the current falling through 50% of its limit.
     - Not yet. rc_window on the rcwin testbench, and the rise and fall figures of the leg testbench, Release 2 (guard:spec:rc_window, plan:bench:leg).
   * - 5
     - A delta-VBE current alone runs from 0.70 of its tt value at ss_cold_low to 1.47 at ff_hot_high. Sized for the padn cut at ss_cold_low, the padn source leg would give about 17 mA at ff_hot_high in scenario 1, more than the 15 mA that the calibration found worse than no guard.
     - high
     - A VBE/R term is added to the delta-VBE/R term for a current nearly flat over temperature, and its resistor is trimmed by the same code as the RC. The padn source leg gets two limiter levels, about 5 mA for scenario 1 and about 10 mA while armed.
     - In part. The bias block adds the VBE/R term, and its strings take the RC's code from the trim search. Its testbench prints the detector current at the three CI corners and the four crossings (bias.idet_ua, doc/guard.md, Bias block), and tests/bias.test holds the delta-VBE term against a hand calculation. The leg currents wait for undershoot_cut at ff_hot_high with 4 ns edges and the printed leg.peak_ma, Release 2. The trimmed string meets trim_span of the primitives specification (82.0% at worst, doc/library.md, commit c3fbdc1), and the pnp cell meets delta_vbe (2.42% at worst, at ff_hot_high, doc/library.md, commit 65d6b60).
   * - 6
     - At ss_cold_low with 4 ns edges the padn minimum falls inside the padp edge. Comparator slew, the level-down, the FSM gates and the shift back to 3.3 V took about 5 ns, so the ramp began after the minimum. Even an ideal source started at the edge reached only a 36% cut.
     - high
     - start is shifted into the 3.3 V domain while SE0 lasts, and the comparator gets its full bias only while armed. Its output fires the padp sink and padn source legs directly in the 3.3 V domain, within 2 ns of the skew crossing at ss_cold_low.
     - In part. fire2 rises 0.83 ns after padp - padn crosses the skew at ss_cold_low with 4 ns edges, at most 0.83 ns at the CI corners with 4 ns edges and at most 1.18 ns with 20 ns edges, at least 3 ns before the scenario-2 padn minimum (eop.fire2_ns, doc/guard.md, CI run at commit 5f0af15). The path to the leg current waits for undershoot_cut at ss_cold_low and the stretch row scenario2_latency, Release 2 (plan:stretch:scenario2_latency).
   * - 7
     - With 4 ns edges the comparator's end pulse lasts about 8 ns, well under the 20.8 ns clock period, so a Mealy output saw it on only about 38% of EOPs. The comparator then stayed armed into the next packet and fired on its first K-to-J edge.
     - high
     - The comparator sets an asynchronous end latch. The FSM reads the latch through its own synchroniser, drops start and clears the latch.
     - In part. The comparator's end latch is set by fire2 and held until clear (tests/window.test), and the eop deck stops unless it is set after each two-bit fire and cleared by the clear pulse. A gate-level FSM test with end placed at every clk phase waits for the fsm block, Release 2 (plan:test:fsm_end_phase, plan:bench:eop).
   * - 8
     - A count over every terminal pair could not reach zero at any corner. Each undershoot forward-biases the pad-facing NMOS drains, a J at 3.3 V does the same to the PMOS drains when vddio is 2.97 V, and ff_hot_high puts 1.98 V on core devices that the PDK models only to 1.95 V.
     - high
     - Only oxide and drain stress is counted: 1.98 V on core devices, 5.5 V gate and 10.5 V drain on g5v0d10v5 devices, held for at least 0.2 ns. Pad junction forward bias is printed as eop.soa_forward_mv and counted nowhere. The datasheet states the PDK's 1.95 V model limit.
     - In part. tools/soa.tcl counts oxide and drain stress with the 0.2 ns rule and prints the pad junction forward bias, with tests/soa.test holding a case just past each limit. It runs as the post script of the stand-in system testbench, which counts 0 at the three CI corners (doc/bench.md), and of the guard's eop and jk decks, where it also stops if a device other than g5v0d10v5 sits on a pad. The guard's schematic counts 0 (doc/guard.md). The rows wait for the layout, Release 3 (guard:spec:device_stress, guard:spec:device_stress_traffic).
   * - 9
     - Swapping the two detectors' sizes never opened a J/K window, because the pads are never both below 0.76 V in traffic. Halving every device of a leg kept its ratio and its current. An RC short could void the eop run through a failed trim search, a layout fault voids any probe of an unlabelled inner net, and a void run is no catch.
     - medium
     - The faults are defined exactly: sizes exchanged inside each detector, and only the output branch of the padp sink leg halved. A trim search that misses keeps its end-of-range code and prints its figures. The eop testbench probes only nets labelled in the top cell. Each fault is run once at tt and listed only when report.json shows its row failing on a measured figure.
     - Not yet. In part. The ratios-swapped fault is listed in signoff/guard.toml and fails jk_quiet on a measured jk.windows (finding 20 below). The other four faults wait for the legs and the layout, Release 3 (plan:fault:w_halved, plan:fault:rc_shorted, plan:fault:mirror_opened, plan:fault:ring_deleted).
   * - 10
     - On the first estimates the jk runs alone took 96 to 180 CPU minutes and the whole CI run 264 to 504, so CI could not finish in 60 minutes on two cores, and one jk deck could reach signoff's 30-minute limit per run.
     - high
     - CI is budgeted at about 100 CPU minutes. jk runs with en high at 4 ns only and may stop at its first fire, the 20 ns traffic moves to the PVT run as jk_quiet_slow, one eop transient carries both EOPs, and every testbench sets its own minutes. The PVT run is stated at 30 to 60 CPU hours.
     - In part. At commit 69f88f8 CI took 18.1 minutes of wall time and 33.8 CPU minutes held to two CPUs, with the trip and cmp testbenches on their own blocks and the test suites in parallel (doc/ci.md, with the time of each testbench and fault). doc/ci.md also estimates what the coming blocks add: the whole-guard eop deck with the legs, the FSM at transistor level and the two schematic faults would not fit in 60 minutes on two cores without the plan's levers (plan:doc:ci).
   * - 11
     - With vddio up before vdd the cross-coupled level shifters wake in an unknown state and a source leg can come up on. Dropping en during a fire stopped the bias and cut a 10 mA leg in about 1 ns, which kicked padn by about 1.3 V.
     - medium
     - A power-good hold in the vddio domain keeps every leg off and the level shifters defined until both supplies are up. en acts only in idle, and a fire in progress is released over its RC before the bias stops.
     - In part. The bias block's power-good hold stays low until both supplies are up and the reference has settled, in either order, and the level shifters of the en input, the trim code and the replica are held low while vdd is absent (bias.startup_err_pct and bias.pg_vdd_v, doc/guard.md, Bias block). powerup_quiet and enable_drop wait for the modes testbench, Release 2 (guard:spec:powerup_quiet, guard:spec:enable_drop).
   * - 12
     - At 4 ns the deepest disabled undershoot is the scenario-2 padn one (-1.02 V). A single cut taken over both edges therefore let a scenario-1 cut of 8% pass.
     - medium
     - eop.us_cut_pct is printed once for each pad and edge that undershoots, and each is judged on its own.
     - In part. The system testbench prints the disabled undershoot of each pad at each edge (J-SE0, K-SE0 and SE0-J) and stops when one is under 50 mV. The cut waits for undershoot_cut on the eop testbench, Release 2 (guard:spec:undershoot_cut).

Cases of the second review
--------------------------

"Cases from a second review of the plan" raised six cases against parts that are not built yet: the FSM, the window, the comparator, the legs, the trim and the system testbench. We judged each against "Letkick architecture" by reading and hand calculation only, and none has been simulated. All six hold for the plan. Each rule below is what the part must follow when it is built, and each case stays on the pending list until a check of that part shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Rule
     - Covered by
   * - 1
     - A long SE0 (an empty port or a bus reset) arms the FSM, and only a comparator trip disarms it. When the device's 1.5 kohm pull-up then lifts padp, the comparator fires. The 10 mA sink beats the pull-up's 2.2 mA and pins padp near 0 V, while padn is driven towards vddio. Release waits for padp above 2.5 V, which never comes, so the legs stay on and the port never sees J. The detach stimulus ends before any attach, and every other J on the testbench is driven through about 45 ohm.
     - high
     - The FSM disarms when SE0 outlasts the longest EOP and stays disarmed until J is seen again. Every hold ends after a fixed maximum time, whether or not padp has passed 2.5 V. The system testbench gets an attach and a reset release through 1.5 kohm.
     - Not yet. fsm and leg blocks, and an attach case on the detach testbench, Release 2 (plan:case:attach_release).
   * - 2
     - An EOP can follow a K bit, and every handshake packet ends in K, because its PID and complement hold four zeros and NRZI brings the line back to the state in which SYNC ended. At the K-to-SE0 edge padn falls while padp is already low, the mirror of scenario 1 with the same kick. padp was last high several bits earlier, so the 30 ns qualification blocks the window and neither source leg fires. Both EOPs of the eop stimulus follow a J.
     - high
     - The window is qualified by a recent driven J or a recent driven K, which needs an upper detector on padn matching the one on padp. The eop stimulus contains a K-ended EOP, and its undershoots are judged under undershoot_cut.
     - In part. The eop stimulus of the system testbench holds a K-ended EOP, and its disabled undershoots are printed (doc/bench.md). The window fires once on a K-to-SE0 edge (tests/window.test), and the guard's eop deck times that fire (eop.fire1_ns, doc/guard.md). driven now comes from the upper detectors on both pads. No K-ended undershoot is judged until the legs exist, Release 2 (plan:case:k_ended_eop).
   * - 3
     - trim[5:0] is an input, and nothing in the guard times its RC against clk or reports it, so a real part has no way to find its code. The rcwin testbench finds the code from a fixed fire pulse and an internal leg current, neither of which a user can reach, so rc_window passes while silicon runs at 0.74 to 1.35 of the nominal RC. The hold can then shrink to about 15 ns, ahead of the 18 ns overshoot peak, and the bias current trimmed by the same code is off too.
     - high
     - The trim code is chosen from what the guard itself reports. A replica of the trimmed RC is timed against clk and its result is brought out on an output port. The rcwin search reads only that port.
     - In part. The RC replica (cells/trimcal.sch) is timed against clk and reports on the port slow, and the project's trim search reads slow alone (benches/trimcal/search.control). The search finds a code at each CI corner within 2% of the target time constant (trimcal.err_pct, doc/guard.md, RC replica), and the cases trim_readout-deck and trim_readout-static of tests/search.test show that it reads nothing but slow. The rcwin testbench waits for the legs, Release 2 (plan:bench:rcwin).
   * - 4
     - The synchroniser delays the SE0 of a one-bit EOP but does not shorten it. About 82 ns is 3.9 clock periods, so the counter still collects three SE0 samples and start rises 83 to 104 ns after SE0 began, with padp already rising or in J. The comparator wakes with padp far above padn and fires, draining padp and feeding padn during J. The pads are pulled inward, so dribble_no_harm does not see it.
     - medium
     - A scenario-2 fire needs the comparator to have settled low while armed with both pads in SE0. An arm that finds J already back ends without a fire. The eop testbench fails on any scenario-2 fire in the one-bit EOP.
     - In part. The comparator's ready gate needs it to be seen low, about 16 ns after arm, with both pads in SE0. Armed 83 ns after SE0 began, with J back after 82 ns and 4 ns or 20 ns edges, it never becomes ready or fires (tests/window.test), and the eop deck counts no scenario-2 fire in the one-bit EOP at the CI corners (eop.dribble_s2_fires). The FSM's own end of such an arm waits for the fsm block, Release 2 (plan:case:one_bit_arm).
   * - 5
     - The armed state selects the 10 mA level of the padn source leg. The trip sets the end latch, and start falls 21 to 42 ns later depending on the clk phase, while the leg holds for at least 20 ns and then falls for at least 10 ns. start therefore often drops with the leg still on, and the limiter steps to 5 mA at logic speed around the RC, a kick of roughly half a volt. The eop testbench runs one clk phase only.
     - high
     - A leg latches its limiter level and its arming at the fire and keeps them until its own release has finished, so start falling never changes a leg that conducts. The eop testbench runs several clk phases across one period and is judged on the worst.
     - Not yet. leg and fsm blocks and the eop testbench, Release 2 (plan:case:fire_level_latch).
   * - 6
     - Only en low resets the FSM, and the modes testbench keeps en high through power-up. The power-good hold keeps the legs off but leaves the FSM, counter, synchronisers and end latch as they wake, and the armed state is a valid state that recovery keeps. A part that wakes armed with the bus in J fires both 10 mA legs when power-good lets go. ngspice wakes the flops the same way on every run, so powerup_quiet can pass.
     - medium
     - Power-good resets the FSM, counter, synchronisers and end latch, and the legs are freed only once that reset is done. The modes testbench starts the flops in the armed state.
     - In part. The bias block holds pgood low until both supplies are up and the reference has settled, and pgood low clears the comparator's latches and the window's. The FSM's reset comes with the fsm block, and the armed start with the modes testbench, Release 2 (plan:case:powerup_reset).

Findings of the third review
----------------------------

The third review of "Design review of the Letkick plan" read the move of the window into the 3.3 V domain and found six faults, numbered 19 to 24 there. Each was fixed in the plan. Release 2 has built the detector and window blocks and the guard's top schematic (doc/guard.md), so findings 19, 20 and 23 now have a run behind them. The others wait for blocks that are not built yet and stand in the pending list under the key given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 32 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - A window gate on vddio switches near 1.5 V, so the starved ratioed node would have to swing about twice as far as to a level-down gate. At ss_cold_low the detector alone would take 5.5 to 7 ns, and the fire would come after the scenario-1 undershoot peak.
     - high
     - The ratioed node drives one small thick-oxide inverter skewed to switch near 0.9 V, and its full-swing output feeds the window and the level-down. A cascode hides the input NMOS's drain. A chain of the window's gates is measured at ss_cold_low before the split of the budget is taken as settled.
     - eop.fire1_ns on the guard's eop deck, J-ended and K-ended EOP, at the three CI corners and both rise times (doc/guard.md). At ss_cold_low with 4 ns edges it is 1.10 ns for the J-ended and 1.31 ns for the K-ended EOP, against 2 ns, and at most 1.62 ns anywhere (tt, 4 ns).
   * - 20
     - With 4 ns edges both pads sit below a 2 V trip for only about 1 ns at each J/K transition, so the ratios-swapped fault might not fail jk_quiet.
     - high
     - The faulted DC trip is stated and the fault is run at tt before it is listed. A miss stays listed and the detector is not weakened to catch it.
     - The [[fault]] ratios_swapped of signoff/guard.toml. With the sizes exchanged the cascoded detectors trip at 1.07 V (padp) and 1.38 V (padn) at tt and at 1.18 V and 1.66 V at ss_cold_low. In the fault run of `signoff run signoff/guard.toml` at commit e1a529e the faulted guard opens 7 windows at tt and 14 at ss_cold_low and none at ff_hot_high, so jk_quiet fails on the measured jk.windows.
   * - 21
     - The bus reset after an attach is a driven J-to-SE0 edge, so the window fires there as designed, and a detach.fires that counted every fire would read 1 against 0.
     - high
     - detach.fires counts fires only while no driver drives the pads (the decay, the attach and the release after the reset). The fire at the reset is printed as detach.reset_fires.
     - Not yet. The detach testbench, Release 2 (plan:case:detach_reset_fire, guard:spec:detach_quiet).
   * - 22
     - A scenario-1 fire never reaches the FSM, so en falling 5 ns into it would stop the bias and cut both 5 mA legs at once, a kick of about 0.4 V.
     - high
     - The bias-off request waits in the vddio domain until every leg's latched fire state has cleared.
     - Not yet. The modes testbench drops en 5 ns into a J-to-SE0 fire as well, Release 2 (plan:case:en_drop_scenario1, guard:spec:enable_drop).
   * - 23
     - eop.fire1_ns would probe a net inside a block, which signoff cannot map under a layout fault.
     - low
     - fire1 and fire2 are labelled in the top cell.
     - In part. fire1 is a labelled net of cells/guard.sch, and the eop deck probes it there (xdut.xguard.fire1). fire2 is labelled there too and probed as xdut.xguard.fire2. The probes under the mirror-opened layout fault wait for Release 3 (plan:case:fire1_label_fault).
   * - 24
     - Power-up was tested only with the bus in J, where the window cannot fire, and the window's hold-off latch and memory of a driven J or K were outside the power-good reset.
     - low
     - Power-good clears the latch and the memory. The modes testbench powers up in both orders with the pads in SE0 and raises en in SE0.
     - In part. The window takes pgood from the bias block, and pgood low clears its latch and memory and blocks a fire (tests/window.test). The bias testbench powers the block up in both orders. The power-up of the whole guard with the pads in SE0 waits for the modes testbench, Release 2 (plan:case:powerup_in_se0, guard:spec:powerup_quiet).

Findings of our own runs
------------------------

Faults that our runs found in the testbenches rather than in the plan. Each has a mend and a case that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a 6 nH, 2 pF connector the guard's eop transient stopped at tt with 20 ns edges (timestep too small on the branch of the clear stand-in), and printed no figure. The connector survey found three such stops in 30 runs. The choke's coupling and the arm edge cut the step by many decades at a few corners, and the stand-in's arm and clear sources, in series with 1 kohm into gates, carried femtoamperes, so their current could not settle to 1 pA at such steps.
     - medium
     - arm and clear come from the Norton equivalent of the same 1 kohm source, whose PWL sources carry no current (doc/bench.md, Stops of the guard's eop transient).
     - tests/channel.test runs the 6 nH case at tt with 20 ns edges to its end, and tests/system.test holds the Norton form of both outputs. `make survey` runs all 30 cases outside CI, and all ended after the mend.
   * - R2
     - In the first draft of the trim code's level shifters each set leg had an NMOS in series, gated by vdd_ok. With those shifters driving the bias strings, every point of a 101-point DC sweep of the bias block and trim_shift at ff_hot_high fell back to gmin stepping under signoff's hsa mode (a scratch deck, not kept). Without the series NMOS no point did, and the whole guard's DC sweeps in the eop deck need it far less often.
     - low
     - The shifters of trim_shift and trimcal hold their outputs low through their force NMOS alone.
     - The eop deck's DC sweeps at the CI corners in CI, whose times doc/ci.md gives.
   * - R3
     - In the bias testbench's vddio-first start-up, vdd_ok rose 0.62 us into the vddio ramp with vdd at 0 V, because the vdd detector's weak pull-up lagged the ramp. That would release the level shifters' hold while vdd is absent.
     - medium
     - A PMOS capacitor from the detector node to vddio makes the node follow the ramp.
     - bias.pg_vdd_v, which stops the run when vdd_ok rises before vdd does, at the three CI corners in CI.
   * - R4
     - The trim bits of the system testbench's guard fill came from voltage sources that fed only gates. At tt with 20 ns edges the eop transient stopped at 236.7 ns (timestep too small on the branch of the bit-5 source), the same stop as R1.
     - medium
     - Each bit comes from the Norton form, a current source into 1 kohm, as arm and clear do.
     - The eop and jk decks at the CI corners, and tests/channel.test, in CI.
   * - R5
     - With the RC replica's standard cells in the top, the eop and jk decks at ff_hot_high with 4 ns edges counted 78 stress pairs each. Every pair was on a core device at 1.98 V, which is both vdd at that corner and the core limit of the SOA table, taken a fraction of a millivolt over it by the pad events.
     - high
     - The guard's top holds no core device. The level shifters' input inverters and the pgood_lv inverter are g5v0d10v5 devices on vdd, and the replica waits for the FSM, whose issue must settle the conflict between the corner and the limit (plan:block:trimcal, plan:block:fsm).
     - device_stress and device_stress_traffic on the schematic, at the three CI corners in CI.
   * - R6
     - At sf_cold_low, on the extracted MIM array, the search ended at code 10, where the untrimmed rd dropped 0.46 V and pgood stayed low.
     - high
     - rd is a copy of R1 on the code.
     - bias-pvt-* in tests/bias.test, in CI.
   * - R7
     - With the calibrated 6.73 uA at ss_hot_low the comparator's load mirror needed 2.5 V, and the skew reached 316 mV.
     - high
     - Load units four times as wide.
     - cmp-hot-low-skew in tests/cmp.test, in CI.
   * - R8
     - In a 100 us vddio ramp at tt pgood rose with vddio below 2 V, which the notes placed at ss_cold_low only.
     - low
     - doc/guard.md says so.
     - Not covered by a test.
