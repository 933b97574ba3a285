# Guard

The guard's top schematic is cells/guard.sch. It holds the detector block (cells/det.sch), the upper detectors (cells/upper.sch), the scenario-1 window (cells/window.sch), the scenario-2 comparator (cells/cmp.sch), the bias block (cells/bias.sch) and the trim code's level shifters (cells/trim_shift.sch) so far, and grows block by block through Release 2. Every port of the plan is on the top. The testbench drives arm and clear, which the FSM will drive. The RC replica (cells/trimcal.sch) is built and held by its own testbench and the bias testbench, and enters the top with the FSM, because both are the guard's standard cells and both meet the same problem at ff_hot_high (RC replica, Device stress of the standard cells).

| Port | Direction | Domain | Now |
| --- | --- | --- | --- |
| padp, padn | inout | pad | detector gates |
| vddio, vdd, vss | supply | 3.3 V, 1.8 V, ground | |
| clk | input | 1.8 V | open, waits for the RC replica and the FSM |
| en | input | 1.8 V | turns the bias block on, and with it the detectors and the power-good hold |
| trim[5:0] | input | 1.8 V | trim code of the bias strings and of the replica |
| cal | input | 1.8 V | open, waits for the RC replica |
| slow | output | 1.8 V | open, waits for the RC replica |
| arm | input | 3.3 V | powers the comparator at full bias, driven by the testbench with the FSM's timing until the FSM and its level shifter drive it |
| clear | input | 3.3 V | clears the comparator's end latch, driven by the testbench as the FSM would |

The fire signals are the nets fire1 (scenario 1) and fire2 (scenario 2), labelled in the top cell. So are the level-down copies of the detector outputs for the FSM (lowp, lown), the upper detector outputs (high_p, high_n, driven), the comparator's own output and ready state (cmp_out, cmp_ready), its end latch (end_latch), the detector bias (ibias_det), the power-good hold and its level-down copy (pgood, pgood_lv), the vdd detector's output (vdd_ok) and the level-shifted trim code (tio[5:0]).

Until the legs are in, the system testbench's whole-guard decks and the test decks of the whole guard run at trim code 18, the code that the search finds at tt with the drawn cells from their extractions. The bias current then follows the strings' corner (5.31 uA at ss_cold_low and 6.73 uA at ff_hot_high against 5.97 uA at tt), where a searched code would follow the MIM.

## Detector block

Each detector is a ratioed inverter on vddio whose input NMOS faces the pad. A cascode NMOS sits between the input drain and the ratioed node, and the pull-up is a PMOS starved by a mirror of the bias current. The ratio of the input NMOS to the pull-up current sets the trip. The ratioed node (np, nn) carries exactly one load, a thick-oxide inverter skewed to switch near 0.9 V, whose full-swing output (dp, dn) drives the window and a level-down inverter on vdd.

The cascode gate vcasc comes from a wide-swing bias branch: a PMOS from the same mirror feeds a diode-connected NMOS of L = 3 stacked on an NMOS whose gate is also vcasc. vcasc is 1.48 V at tt. A shorter diode left the cascode too little overdrive, and in mismatch samples the node could no longer be pulled below the skewed inverter's threshold with the pad high, which moved the trip by up to 0.5 V.

The two detectors differ only in the width of the input NMOS, so Vt2 sits below Vt1 by the logarithm of a 2:1 ratio. Total widths of 16 to 20 um at L = 0.5 with four fingers are avoided, because the PDK's model bin there stops ngspice (Pclm negative).

| Device | Cell | Type | W (um) | L (um) | Fingers |
| --- | --- | --- | --- | --- | --- |
| input NMOS, padp | ratioed_det_p | nfet_g5v0d10v5 | 4 | 0.5 | 1 |
| input NMOS, padn | ratioed_det_n | nfet_g5v0d10v5 | 8 | 0.5 | 2 |
| cascode | both | nfet_g5v0d10v5 | 1 | 0.5 | 1 |
| pull-up | both | pfet_g5v0d10v5 | 2 | 0.5 | 2 |
| bias diode (mpb) | det | pfet_g5v0d10v5 | 1 | 0.5 | 1 |
| vcasc feed (mpc) | det | pfet_g5v0d10v5 | 0.42 | 0.5 | 1 |
| vcasc diode (mnt) | det | nfet_g5v0d10v5 | 0.42 | 3 | 1 |
| vcasc foot (mnb) | det | nfet_g5v0d10v5 | 1 | 0.5 | 1 |
| skewed inverter | det | nfet / pfet_g5v0d10v5 | 1 / 0.42 | 0.5 | 1 |
| level-down inverter on vdd | det | nfet / pfet_g5v0d10v5 | 0.42 / 0.84 | 0.5 | 1 |

The two ratioed cells are drawn by the ratioed inverter generator with its cascode option (doc/library.md) and pass DRC and LVS in signoff/guard.toml ahead of the guard's layout.

## Window

The window is built from static g5v0d10v5 gates on vddio (67 devices) and draws no static current. The fire path is one NOR3 of dp, dn and an enable, followed by two inverters that drive fire1. The enable is a NAND4 of the delayed OR, the memory of a driven J or K, the inverted hold-off and pgood, so it is settled before the edge and stays off the critical path.

- The delayed OR comes from se0 = NOR2(dp, dn) through five inverters of L = 0.9. It sets the fire pulse to about 2 ns.
- The memory of a driven J or K is set at once by driven and decays through a W = 0.42, L = 20 PMOS into a MOS capacitor. It holds about 32 ns at tt after driven falls. pgood low clears it at once.
- The hold-off latch sets once SE0 has lasted past the pulse and clears when the padp upper detector sees padp above its trip (the input release, high_p), or when pgood is low. A kick inside an SE0 can lift dp, but it never reaches the upper trip. Until issue 15 the release came from the detectors through a J filter of about 9.5 ns, which the upper detector replaced.
- Both fire stacks of the NOR3 are split in two, with dp and dn swapped, so the J-ended and K-ended edges see the same delay.

A chain of the window's gates was measured before the split of the budget was settled. The decks were standalone scratch decks of g5v0d10v5 gates at trial sizes (inverter N 1 / P 2, NOR3 N 1 / P 4, L = 0.5), each with a fan-out of two of itself, and are not kept in the repository.

| Gate, fan-out of two (ps) | tt fall | tt rise | ss_cold_low fall | ss_cold_low rise |
| --- | --- | --- | --- | --- |
| inverter | 96 | 115 | 101 | 126 |
| NOR3, input next to the output | 191 | 222 | 200 | 243 |
| NOR3, input next to vddio | 276 | 299 | 279 | 334 |

The gates are only about 10% slower at ss_cold_low than at tt, so the window takes a small part of the 2 ns. In the same scratch decks the finished window took 255 ps from dp falling through vddio/2 to fire1 rising through vddio/2 at ss_cold_low, with 20 fF on fire1 and dp driven by a copy of the skewed inverter.

## Upper detectors

The upper block holds two Schmitt detectors on vddio, one on each pad, and a NAND2 of their sense nodes that gives driven (high_p OR high_n). The pads reach only gates, and neither detector draws current with its pad at 0 V or at 3.3 V.

Each detector pulls its node sense down through two NMOS in series, both gated by the pad (mn_high over mn_low). Their middle node is held up by a follower NMOS from vddio whose gate is sense, so mn_high can pull sense down only once the pad has pulled the middle node a threshold below itself. The rising trip is set by the ratio of mn_low to the follower and lies near a fixed fraction of vddio. A PMOS gated by the pad pulls sense back up as the pad falls and sets the falling trip. A long PMOS keeper, gated by the output, holds sense high until the stack conducts well above leakage. An inverter gives high_p or high_n.

| Device | Role | Type | W (um) | L (um) |
| --- | --- | --- | --- | --- |
| mn_low | lower pull-down, gate on the pad | nfet_g5v0d10v5 | 0.42 | 1 |
| mn_high | upper pull-down, gate on the pad | nfet_g5v0d10v5 | 1 | 0.5 |
| mn_follow | follower from vddio to the middle node, gate on sense | nfet_g5v0d10v5 | 0.65 | 0.5 |
| mp_pad | pull-up of sense, gate on the pad | pfet_g5v0d10v5 | 1 | 0.5 |
| mp_keep | keeper of sense, gate on the output | pfet_g5v0d10v5 | 0.42 | 4 |
| mn_out / mp_out | output inverter | nfet / pfet_g5v0d10v5 | 0.42 / 0.84 | 0.5 |
| mn_driven / mp_driven | NAND2 | nfet / pfet_g5v0d10v5 | 0.84 / 0.84 | 0.5 |

The rising trip follows vddio, because the block has no reference. In scratch DC sweeps of the block alone, which are not kept in the repository, a plain CMOS Schmitt trigger moved its trip by about 0.9 V for each volt of vddio, and a version with a diode under the lower pull-down centred the CI corners but spread the PVT corners from 2.01 to 2.96 V. The NMOS ratio spread least over all corners in those sweeps, so it was kept. The hysteresis is wide (560 to 763 mV at the CI corners, in the CI run below). That keeps the falling trip at 1.44 V or more, well above the detectors' trips, so driven falls long before a pad that decays through the receiver's 15 kohm reaches the detectors.

## Comparator

The comparator is a folded cascode with a PMOS input pair on the pads. The pair (cmp_pair) is drawn by the centroid pair generator with 8 units on padp and 4 on padn (W = 4, L = 0.5 each), so cmp_out rises when padp is about 100 mV above padn. Each side folds into an NMOS sink and cascode, and the PMOS load is a cascoded 1:1 mirror (cmp_load) drawn by the cascode mirror generator. Both cells pass DRC, LVS and extraction in signoff/guard.toml.

The tail shares the detector's bias diode and is never switched. While arm is low, the sinks and cascodes and their bias branches are held off and cmp_out is pulled low, so the pair has no path to ground and the comparator draws nothing. arm high switches on the three bias branches (the sink gate vbn, the NMOS cascode gate vcn and the PMOS cascode gate vcp, each from a mirror of the same diode). The inverter that makes arm_b has L = 4, so the bias switches turn on over a few ns. With a sharp arm_b the transient of the system testbench stopped at the arm edge (timestep too small) in ngspice's hsa mode, which signoff uses. The arm edge is still one of the points where ngspice cuts the step by many decades. A later stop of the same kind, with a worse connector, came from the testbench's arm and clear sources and was mended there (doc/bench.md, Stops of the guard's eop transient).

| Device | Role | Type | W (um) | L (um) |
| --- | --- | --- | --- | --- |
| cmp_pair | input pair, 8 units on padp, 4 on padn, 2 dummies | pfet_g5v0d10v5 | 4 each | 0.5 |
| mp_tail | tail, 30 times the bias diode | pfet_g5v0d10v5 | 30 | 0.5 |
| mn_sa, mn_sb | fold sinks | nfet_g5v0d10v5 | 18 | 0.5 |
| mn_ca, mn_cb | fold cascodes | nfet_g5v0d10v5 | 4 | 0.5 |
| cmp_load | cascoded mirror, 2 reference and 2 output units, 2 dummies | pfet_g5v0d10v5 | 8 (mirror), 3 (cascode) | 1, 0.5 |
| mp_bn, mn_bn | vbn branch, 20 uA into a W = 2 diode | pfet / nfet_g5v0d10v5 | 4 / 2 | 0.5 |
| mn_out_off | holds cmp_out low while disarmed | nfet_g5v0d10v5 | 1 | 0.5 |

Each side of the load carries its sink current less its half of the tail, nominally 36 - 15 = 21 times the bias current at the trip. The load is sized for the hot, slow corners with vddio at 2.97 V. At ss_hot_low, with the 6.73 uA that the bias block gives there at trim code 6, each side carries about 100 uA (194 uA in each sink, 94 uA in each half of the pair). The mirror's VSG sets the diode node xa, which must leave the fold cascode and sink on the padp side in saturation. On the output side the mirror units and the cascodes above them share what lies between vddio and cmp_out at its trip, half of vddio. With mirror units of W = 8 and cascode units of W = 3, an ngspice op on the deck of the cmp bench's ss_hot_low run at 6.73 uA, with padp - padn at the trip (144.8 mV), at commit 15f25c7, has xa at 1.43 V, 0.73 V across the output mirror units (vdsat 0.57 V) and 0.76 V across the output cascodes (vdsat 0.67 V). The PMOS cascode gate vcp comes from mp_cpb and the long diode mp_cpt on about 4 uA from mn_cp and sits at 0.46 V there.

Over the 45 corners of signoff/guard_pvt.limits.toml and bias currents of 4, 5, 6.73 and 7.5 uA the skew runs from 55.2 mV (fs_cold_low, 4 uA, 0.3 V common mode) to 163.8 mV (ss_hot_high, 7.5 uA, 0 V common mode), from `signoff sim signoff/guard_pvt.toml cmp --samples 0 --at ibias_ua=4,5,6.73,7.5` at commit 15f25c7. It grows with temperature and bias current as the pair's own overdrive does. In 40 mismatch samples at tt it runs from 56.1 to 116.3 mV at 5 uA and from 84.1 to 146.9 mV at 7.5 uA (`signoff sim signoff/guard.toml cmp --at ibias_ua=5,7.5`, same commit). The cmp testbench takes its ideal current out of ibias_det from the parameter ibias_ua (5 uA unless set), and the case cmp-hot-low-skew of tests/cmp.test runs it at ss_hot_low with 6.73 uA.

The fire path is an inverter skewed to switch low (N 3, P 0.42) after cmp_out and a NOR2 of its output and ready_b (N 0.84, P 6), which drives fire2. The rest of the comparator is gates of minimum size:

- The ready gate sets a latch when the comparator has been armed for about 16 ns, cmp_out is low and both pads are in SE0 (NOR2 of dp and dn). The 16 ns come from arm_wait, which falls through a W = 0.42, L = 20 NMOS into a MOS capacitor, so ready waits for the bias to settle. A comparator that wakes with padp already above padn is never seen low and never fires. arm low or pgood low clears the latch.
- The end latch is set by fire2 and cleared by clear or by pgood low.

A square-law estimate gives the skew from the unit ratio. At the trip each side carries half the tail, so Vov = sqrt(I_tail / (beta n)) for n units, and the skew is the difference of the two overdrives. tests/cmp.test takes the tail current and beta of one padn unit (gm squared over twice its drain current) from an operating point at the trip at tt. In `tclsh tests/run.tcl -suite tests/cmp.test` at commit 15f25c7 it gave 91.3 mV by hand against 90.1 mV simulated (118.1 uA of tail, beta 0.304 mA/V2), within the 30% allowed.

## Bias block

The bias block (cells/bias.sch) sinks the detector's bias current out of ibias_det and gives the guard its power-good hold. Its reference adds a VBE/R term to a delta-VBE/R term, so the current is nearly flat over temperature, and every resistor of the reference is a trim string set by the same code as the RC replica. Once the search has set that code at a corner's own conditions, each string holds a fixed multiple of the time constant over the MIM capacitance, so the current follows the MIM and no longer the res_high_po corner.

| Port | Direction | Domain | Function |
| --- | --- | --- | --- |
| en | input | 1.8 V | turns the reference on, through a level shifter held low while vdd is absent |
| tio[5:0] | input | 3.3 V | trim code from trim_shift |
| ibias_det | inout | 3.3 V | current drawn out of the detector's bias diode |
| pgood | output | 3.3 V | power-good, high once both supplies are up and the reference has settled, for supply ramps of 1 us, and low while en is low. In a slower vddio ramp it can rise for a while before vddio reaches its range |
| pgood_lv | output | 1.8 V | level-down copy of pgood, the replica's reset |
| vdd_ok | output | 3.3 V | high while vdd is up, holds the level shifters of trim_shift and trimcal |
| vddio, vdd, vss | supply | | |

### Reference

The core is a self-biased loop with a 1:1 PMOS mirror (mpa, mpb) and an NMOS pair (mna diode-connected, mnb) whose sources are the nodes na and nb. na holds the unit emitter of pnp_bias_large and a string R2a to vss. nb holds R1 in series with the 24-unit emitter group and a second string R2b to vss. With equal currents in both branches the pair holds na and nb together, so R1 carries delta-VBE over R1 and each R2 carries VBE over R2. mnb is 1.25 times as wide as mna. That puts nb about 15 mV above na at tt, which adds to the delta-VBE term. It also means that with both PNPs off, where both nodes are only resistors, the loop gain is above one and the current grows until the PNPs conduct, so the loop has no resting state below its operating point other than zero. A weak pull-up (two W = 0.42, L = 20 PMOS in series) lifts su while vbn is low, and su pulls vbp down through mnk until the loop runs.

| Part | Cell or device | Size |
| --- | --- | --- |
| PNP pair | pnp_bias_large | 1 unit against 24 |
| R1 | bias_r1, a trim string of res_high_po 1.41 x 3.5 units, switch unit W = 6 | 32 + code units |
| R2a, R2b | bias_r2, a trim string of res_high_po 0.69 x 13 units, switch unit W = 1.5 | 32 + code units |
| mpa, mpb | pfet_g5v0d10v5 | W = 4, L = 10, 2 each |
| mna, mnb | nfet_g5v0d10v5 | W = 1, L = 8, 20 and 25 |
| start-up | mpe, mpu1, mpu2, mnu, mnud, mnk | W = 0.42 to 1, L = 0.5 to 20 |
| off switches | mpoff on vbp, mnoff on vbn | W = 0.42, L = 0.5 |

The strings have the fixed head of 32 units of the replica's string, so all four follow the same law in the code. R2 is about 6.2 times R1, which makes the trimmed current flat over temperature within the figures below. A string needs its b end at a rail for full gate drive on its switches. R1's b end sits at the group's emitter, about 0.4 to 0.75 V above vss, which still leaves its switches 2.2 V or more of drive, and its unit switch is four times as wide as the library's small example to keep the switches' share of R1 under 1%.

The output is a PMOS copy of the core current, 1.5 times the branch current (mps), into the reference column of bias_sink, a cascoded NMOS mirror of the cascode mirror generator (ratio 1, W = 4, L = 4 with cascodes of L = 2), whose output sinks ibias_det. Its cascode gate comes from a diode-connected NMOS (mnc, W = 0.5, L = 8) fed by a half-branch copy (mpc).

### Power-good hold

pgood rises once a raw condition has held for a delay, and falls as soon as the raw condition fails.

- The raw condition is the AND of en (level-shifted), vdd_ok and supply_ok.
- vdd_ok comes from mnv, an NMOS with its gate on vdd, against three W = 0.42, L = 20 PMOS in series from vddio, so it turns on near the NMOS threshold. mcvx, a PMOS capacitor from the detector node to vddio, makes that node follow a vddio ramp. Without it the weak pull-up lagged the ramp and vdd_ok read high with vdd absent.
- supply_ok compares a half-current copy of the core's diode branch with a fixed fraction of the core current. The copy's source sits above its own PNP by the drop across xrd, a copy of bias_r1 on the same code, which carries the copy's current and that of its mirror (mnx2). Both strings follow the same law in the code, so the drop is a fixed fraction of the reference voltage and no longer grows with the res corner and the trimmed current. It read 0.205 to 0.219 V at tt, ss_cold_low, ff_hot_high and sf_cold_low at their searched codes (scratch operating points of this circuit, not kept). In DC sweeps of vddio from 2.0 V at codes 0, 6, 9, 18, 36 and 63 and all 45 corners of signoff/guard_pvt.toml (scratch runs of the bias testbench at commit 0422318, not kept), supply_ok fell at 2.73 V at most (sf, -40 C, code 0), so pgood holds at the lowest vddio of the specification at every code with 0.24 V to spare. In 12 mismatch samples at sf_cold_low and code 0 (same scratch runs) it fell at 2.75 V at most. The check now falls near the point where the core itself runs short. At tt and code 18 the core current is 5% low at 2.47 V and supply_ok falls at 2.40 V (scratch DC sweeps of this circuit, not kept).
- The delay is a MOS capacitor (W = L = 8) charged by a copy of the core current of about 0.2 uA and discharged at once while the raw condition is false. It lasts about 0.8 us at tt and covers the reference's settling.

The en level shifter and those of trim_shift and trimcal are held low by vdd_ok, so they are defined while vdd is absent. en low switches the core off (vbp to vddio, vbn to vss) and cuts the start-up's pull-up, so the block draws only the vdd detector's current and leakage. A bias-off request from the legs comes with the legs.

Below its knee the reference can sit in a low-current state, in which supply_ok reads high, because every copy of the current that it compares is scaled down with the core. With the schematic MIM array and the earlier supply check (before commit fc70b14), at ss_cold_low, a DC sweep of vddio upwards left the reference there from about 2.35 V to 2.45 V at about 40% of its current, and pgood stayed high only from about 2.7 V upwards. In a slow vddio ramp pgood can rise before vddio reaches its range, at tt as well as at ss_cold_low. At tt, with vdd up first and vddio ramped from 0 to 3.3 V over 100 us, pgood rose at 60.2 us with vddio at 1.92 V, far under the specification's lowest vddio of 2.97 V (a scratch run of the testbench at commit 0422318, not kept). The 1 us ramps of the testbench do not show it.

At sf, -40 C and code 9 the low state also holds at the corner's own vddio of 2.97 V. The vdd-first start-up of the testbench at sf_cold_low and sf_cold_split_down ends its 6 us run with the reference at 40% of its current and both PNPs nearly off (na 0.44 V), while pgood is high. The earlier supply check ends the same run in the same state (a scratch run at code 9 with the netlists of commit fc70b14, not kept). Both cases are listed misses (tests/misses, plan:bias:startup_vdd_first).

### Testbench

The testbench (benches/bias/) holds trim_shift, bias and trimcal, with the detector's bias diode as the load on ibias_det through an ammeter. trim[5:0], en and cal follow vdd, as vdd-domain inputs would. The trim search (benches/trimcal/search.control) first sets the code from slow, then the deck measures at that code.

signoff keeps a block without layout on its schematic down to its drawn cells, so the replica's MIM array would lack the wiring capacitance of its layout (doc/library.md, MIM array). The bias and trimcal benches therefore run as commands (benches/extracted.tcl). The script takes signoff's corner header and netlist, puts the extractions of bias_r1, bias_r2, bias_sink, rc_string and mim_array_small in place of their schematics (`make extracted` writes them to build/extracted with `signoff extract`) and runs the deck. pnp_bias_large and the blocks themselves stay schematic. tests/extracted.test runs the script on a bench of two resistor cells, whose current is known only when signoff's copy and the extraction each take their place, and on missing or garbled inputs, which must stop it.

| Figure | Definition |
| --- | --- |
| bias.trim_code | code found by the search |
| bias.idet_ua | current drawn out of the detector diode, en high |
| bias.idet_frozen_ua | the same at the code frozen at its tt value (`.param trim_frozen`) |
| bias.i_en_ua, bias.i_dis_ua | vddio and vdd current of the testbench with en high and with en low, the detector diode's current included |
| bias.pg_vddio_v | lowest vddio above which pgood stays within 10% of vddio, in a DC sweep up from 1.5 V with vdd up |
| bias.sweep_err_pct | the current at the top of that sweep against the operating point, which shows a low state left at the corner's vddio |
| bias.pg_vdd_v | vdd at which vdd_ok rises in the run that ramps vddio first |
| bias.startup_err_pct | the current when pgood rises through half of vddio against its value at the end of the run, vddio first and then vdd first, each supply ramped over 1 us and the second 1.9 us after the first |
| bias.pgood_us | time of that rise in each run |

The deck stops with an error when pgood is not high with en high or not low with en low, when it rises more than once or never in a start-up run, when it is not high at the top of the sweep, when vdd_ok never rises, or when the current cannot be read or is under 0.1 uA. tests/bias.test runs the deck on stand-ins with known answers, the greatest of two short regions in both orders, each limit just inside and just outside, and missing or garbled inputs.

### Figures

The three CI corners and the two sf corners come from the one `signoff sim signoff/guard_pvt.toml bias --corner ...` of tests/bias.test in `.ci/run` at commit 7f24436, and the four crossings from `signoff sim signoff/guard_pvt.toml bias --corner CORNER` at commit cc95cfe, whose search stepped 50 ps and found the same codes at the CI corners. All take the drawn cells from their extractions.

| Corner | trim_code | idet_ua | idet_frozen_ua | i_en_ua | i_dis_ua | pg_vddio_v | pg_vdd_v | startup_err_pct, vddio first / vdd first | pgood_us |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 18 | 5.972 | 5.972 | 28.33 | 0.520 | 2.40 | 1.064 | 0.776 / -0.356 | 3.44 / 4.81 |
| ss_cold_low | 9 | 6.494 | 5.305 | 30.31 | 0.428 | 2.62 | 1.142 | 0.486 / -0.438 | 3.59 / 3.83 |
| ff_hot_high | 29 | 5.472 | 6.726 | 26.38 | 0.654 | 2.04 | 0.953 | 0.424 / -0.071 | 3.49 / 3.94 |
| sf_cold_low | 9 | 6.395 | 5.223 | 29.98 | 0.449 | 2.68 | 0.973 | 0.743 / -50.50 | 3.44 / 5.15 |
| sf_cold_split_down | 9 | 6.395 | 5.223 | 29.98 | 0.449 | 2.68 | 0.988 | 0.737 / -50.34 | 3.32 / 5.15 |
| ss_cold_low_rclow | 37 | 5.096 | 7.075 | 24.03 | 0.428 | 2.56 | 1.142 | 0.233 / 0.007 | 3.70 / 3.86 |
| ss_hot_low_rclow | 32 | 5.248 | 6.771 | 24.50 | 0.297 | 2.04 | 1.007 | 0.341 / -0.337 | 3.82 / 4.20 |
| ff_hot_high_rchigh | 6 | 6.693 | 5.036 | 31.94 | 0.664 | 2.08 | 0.953 | 0.797 / -0.566 | 3.35 / 3.94 |
| ff_cold_high_rchigh | 9 | 6.457 | 5.272 | 31.54 | 0.931 | 2.56 | 1.086 | 1.301 / 0.341 | 3.14 / 4.59 |

The detector current over the three CI corners and the four crossings runs from 5.096 (ss_cold_low_rclow) to 6.693 (ff_hot_high_rchigh) uA, a ratio of 1.31. The crossings set the ends, because the trimmed current follows the MIM: ff_hot_high_rchigh has high MIM and ss_cold_low_rclow low. At the code frozen at 18 the CI corners alone spread from 5.31 to 6.73 uA, and the trim reverses their order, so ss_cold_low, with its high MIM, gets the most current once trimmed. sweep_err_pct is under 0.05% in magnitude at every corner, so no slow ramp left the reference in its low state at the corner's vddio. At all 45 corners of signoff/guard_pvt.toml (`signoff sim signoff/guard_pvt.toml bias` at commit cc95cfe) pgood was high at the searched code and pg_vddio_v was 2.68 V at most (sf, -40 C). The codes found run from 6 (ss, sf and ff at 125 C with high passives) to 37, and the detector current from 5.04 to 6.86 uA, a ratio of 1.36.

The vdd-first start-up at sf_cold_low and sf_cold_split_down misses the 5% that the start-up must hold (Power-good hold), and everywhere else in the table both orders settle within 1.3%. In the same PVT run the vdd-first start-up missed at 13 of the 45 corners, all at -40 C. It read 5.6 to 13.5% at tt_cold and ff_cold, about -50% at sf_cold_low and sf_cold_split_down and -61% at ss_cold_high and ss_cold_split_up, and at fs_cold_high pgood did not rise exactly once. The vddio-first start-up held within 1.9% at every corner.

The block's static current is i_en_ua less idet_ua (the detector diode's), 22.4, 23.8 and 20.9 uA at tt, ss_cold_low and ff_hot_high, within the 30 uA that the idle budget gives the bias core and its mirror references. With en low the testbench draws 0.30 to 0.93 uA, nearly all from vddio through the vdd detector's pull-up and leakage, under the 1 uA of the stretch row disabled_leakage, which the idle testbench will judge on the whole guard.

### Hand calculation

tests/bias.test (case bias-hand-dvbe) takes the block alone at tt and code 18 and holds a copy of R1 at the voltages that the block's R1 sees, so the copy's current is R1's. The delta-VBE term by hand is (kT/q) ln 24 = 82.20 mV over 50 units of 1083.7 ohm (54.18 kohm), 1.5171 uA. The simulated term, V(na) - V(qe) over the simulated R1, is 83.80 mV over 54.84 kohm, 1.5280 uA, 0.7% above the hand figure. R1 carries 1.826 uA in all, because mnb's extra width puts nb 16.35 mV above na. The case fails beyond 10%, so a wrong PNP ratio (ln 8 in place of ln 24 is 35% off) or a factor of 2 in R1 would fail it.

## RC replica

The replica (cells/trimcal.sch) copies the trimmed RC of the legs and times it against clk, so that the trim code can be chosen from the slow port alone. Its node rc is precharged to vddio by a PMOS, released at a clk edge, and left to decay through the time-base string (cells/rc_string.sch, a on rc, b on vss, code tio[5:0]) into both groups of mim_array_small. The string has a fixed head of 32 units, as the bias block's strings do, so code c gives about 32 + c units plus the switches of the shorted bits. Exactly two clk periods after the release a StrongARM latch compares rc with vddio/2, and slow is high when rc is still above it, which means the RC is too long. The target time constant is therefore 2 Tclk / ln 2, which is 60.11 ns at 48 MHz.

The trim code enters the 3.3 V domain through cells/trim_shift.sch, six level shifters of the form used in the trim testbench, whose input inverters are g5v0d10v5 devices on vdd (W = 1 and 2, L = 0.5) rather than core devices (Device stress of the standard cells). While vdd_ok is low an NMOS on each output (mn_force) holds it low, so the outputs are known while vdd is absent and no shifter draws current. The bias block and the replica both take tio[5:0]. The replica's own three shifters (run, sample and pre) take the same vdd_ok in the same way, so while vdd is absent run_io, sample_io and pre_io are held low. The precharge PMOS and the divider switch are then off and the latch is held in reset.

| Port | Direction | Domain | Function |
| --- | --- | --- | --- |
| clk | input | 1.8 V | 48 MHz clock |
| cal | input | 1.8 V | runs the replica while high |
| rst_b | input | 1.8 V | low resets the sequence and clears slow, driven by the bias block's power-good level-down copy |
| tio[5:0] | input | 3.3 V | trim code from trim_shift |
| vdd_ok | input | 3.3 V | high once vdd is up (the bias block's vdd detector), and low holds the internal level shifters' outputs low |
| slow | output | 1.8 V | verdict of the last comparison, held until the next one |
| vddio, vdd, vss | supply | | |

### Sequence

cal passes a two-flop synchroniser whose flops are reset by cal low or rst_b low, so run falls at once when cal falls and rises on the second clk edge after cal rises. Every later flop but trail1 is held reset while run is low. pre (precharge) is set on the first clk edge after run, and two flops, trail0 and trail1, carry pre inverted one and two periods late. pre is cleared once trail0 is high, and sample is set when trail0 is high, trail1 low and pre low, which happens once. pre and sample come from flops clocked by the same edge and reach the 3.3 V domain through equal level shifters, each followed by one inverter, so the release and the strobe lag their clk edges by nearly the same time.

| Rising clk edge after run | pre | trail0 | trail1 | sample | Event |
| --- | --- | --- | --- | --- | --- |
| 1st | 1 | 1 | 0 | 0 | precharge on |
| 2nd | 0 | 0 | 1 | 0 | release |
| 3rd | 0 | 1 | 0 | 0 | |
| 4th | 0 | 1 | 1 | 1 | strobe rises, the latch decides and slow takes its verdict |
| 5th | 0 | 1 | 1 | 0 | strobe falls and the latch is reset |

The flops then keep their state while cal is high, so there is one comparison for each rising edge of cal. slow is an SR latch on the two outputs of the StrongARM latch (verdict and verdict_ref, through the level-down inverters). It follows a decision, holds while the latch is reset and is cleared only by rst_b. In the testbench, where cal rises at 2 ns, the latch decided 0.4 to 1.0 ns after the strobe, at about 116 ns.

The strobe lasts one period on purpose. With the strobe held high the latch keeps a slow decision only while rc holds its input NMOS on. In a scratch run at ff_hot_high with the strobe held (not kept), out_rc rose slowly once rc had decayed to 0 V and the latch flipped between 20 and 100 us, which the SR latch would have followed.

While cal is low, run is low, the precharge PMOS and the divider switch are off and the latch is held in reset, so rc and the string sit at vss and the block draws only leakage. slow keeps its last verdict.

### Devices

| Device | Role | Type | W (um) | L (um) |
| --- | --- | --- | --- | --- |
| mp_pre | precharge of rc | pfet_g5v0d10v5 | 4 | 0.5 |
| xstring | time-base string, head 32, 13 dummies | res_high_po 1.41 x 8 units, nfet_g5v0d10v5 unit switches W = 3, L = 0.5 | | |
| xcap | both groups of mim_array_small on rc | cap_mim_m3_1, 8 units of 5 x 5 | | |
| mp_divider | divider switch, on while run is high | pfet_g5v0d10v5 | 8 | 0.5 |
| RT, RB | divider to vddio/2, 16 units on each side | res_high_po 1.41 x 8 | | |
| mn_ref_cap | MOS capacitor on ref | nfet_g5v0d10v5 | 10 | 16 |
| mn_tail | latch tail, gate on strobe | nfet_g5v0d10v5 | 4 | 0.5 |
| mn_in_rc, mn_in_ref | latch input pair | nfet_g5v0d10v5 | 2 | 0.5 |
| mn_latch_rc, mn_latch_ref | latch NMOS | nfet_g5v0d10v5 | 2 | 0.5 |
| mp_latch_rc, mp_latch_ref | latch PMOS | pfet_g5v0d10v5 | 2 | 0.5 |
| mp_reset_* | reset of the outputs and the input drains | pfet_g5v0d10v5 | 1 | 0.5 |
| mp_release, mn_release | inverter to the precharge gate | pfet / nfet_g5v0d10v5 | 2 / 1 | 0.5 |
| mp_strobe, mn_strobe | inverter to the latch clock | pfet / nfet_g5v0d10v5 | 4 / 2 | 0.5 |
| mp_up_*, mn_up_* | three level shifters (run, sample, pre) | pfet / nfet_01v8 inverter, pfet_g5v0d10v5 pair over nfet_g5v0d10v5 | 2 / 1, 1 / 4 | 0.15, 0.5 |
| mn_force | pulls run_io, sample_io and pre_io low while vdd_ok is low | nfet_g5v0d10v5 | 1 | 0.5 |
| mp_ok, mn_ok | inverter from vdd_ok to vdd_ok_b | pfet / nfet_g5v0d10v5 | 2 / 1 | 0.5 |
| mp_down_*, mn_down_* | level-down inverters on vdd to verdict and verdict_ref | pfet / nfet_g5v0d10v5 | 0.84 / 0.42 | 0.5 |

The logic is sky130_fd_sc_hd cells instanced from the PDK. signoff takes their subcircuits from the PDK's hd netlists itself when it builds the replica's netlist, so neither the configuration nor the deck includes them. The transistor counts below are those of the PDK's hd netlist (libs.ref/sky130_fd_sc_hd/spice).

| Group | Cells | Transistors |
| --- | --- | --- |
| synchroniser | and2_1, 2 dfrtp_1 | 62 |
| sequence | 3 dfrtp_1 (pre, trail0, sample), dfxtp_1 (trail1), inv_1, nor2_1, nor3b_1 | 122 |
| verdict | nor3b_1, nor2_1 (SR latch) | 12 |
| total | 12 cells | 196 |

trail1 has no reset. The first clk edge after cal rises clears it, two edges before pre first samples it. With clk held low it keeps whatever state the operating point gives it, which reaches only flops held in reset.

mn_ref_cap gives ref about as much capacitance as rc carries. In a scratch run without it and with inputs of W = 4 (not kept), the latch's kickback pulled the divider node down by about 60 mV at the strobe while rc hardly moved, and at tt the search settled at code 10 with a 49.6 ns time constant.

Every device on vddio or on a 3.3 V signal is g5v0d10v5. The core inverters of the shifters and the hd cells see only vdd-domain nets.

### Testbench

The testbench (benches/trimcal/) holds trim_shift and trimcal, with rc_string and mim_array_small from their extractions as in the bias testbench. It drives trim[5:0] at vdd from `.param trim_code`, the vdd_ok of both blocks from one source at vddio, rst_b low for the first nanosecond and then at vdd, so that the slow latch starts reset, clk at 48 MHz and cal high from 2 ns. Its first control block hands `tran 200p 130n` and v(slow) to the project's trim search (benches/trimcal/search.control). At the code found, and then at the code frozen at its tt value (`.param trim_frozen=18`), the deck runs 225 ns and reads the time constant from the decay itself, as the time between rc crossing v0 e^-0.5 and v0 e^-1.5, where v0 is rc 1 ns before the precharge gate rises through vddio/2. The deck stops with an error if the precharge gate falls a second time while cal is high.

| Figure | Definition |
| --- | --- |
| trimcal.trim_code | code found by the search |
| trimcal.tau_ns, trimcal.err_pct | time constant at that code, and 100 (tau / 60.11 ns - 1) |
| trimcal.tau_frozen_ns, trimcal.err_frozen_pct | the same at trim_frozen |
| trimcal.idle_vdd_na, trimcal.idle_vddio_na | supply currents at the operating point before cal rises |

The figures below come from `signoff sim signoff/guard.toml trimcal`, with rc_string and mim_array_small from their extractions, as tests/trimcal.test runs it in `.ci/run` at commit 7f24436.

| Corner | trim_code | tau_ns | err_pct | tau_frozen_ns | err_frozen_pct | idle vdd / vddio (nA) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 18 | 59.347 | -1.27 | 59.347 | -1.27 | 0.26 / 0.21 |
| ss_cold_low | 9 | 59.301 | -1.35 | 73.677 | 22.57 | 0.18 / 0.11 |
| ff_hot_high | 29 | 59.679 | -0.72 | 47.618 | -20.78 | 21.3 / 27.9 |

The search keeps the largest code whose verdict is low, so the found time constant lies up to one code below the target. A code moves it by about 1.1 ns at tt by the hand calculation below. With the schematic of mim_array_small (commit 3215870, scratch runs not kept), a decay read between v0 e^-0.1 and v0 e^-0.6, before the strobe, gave the same time constant to within 0.2% at all three corners, so the strobe's kickback does not disturb the figure. In the same runs the release lagged its clk edge by 0.39 to 0.73 ns and the strobe by 0.42 to 0.78 ns, so the strobe came 41.68 to 41.72 ns after the release, against 41.67 ns for two periods.

The tt code is 18, far below the 35 that the MIM alone predicts, because the array's wiring to bot (2 x 33.94 fF in its extraction), the string's own poly capacitance and the devices at rc add to the node. The schematic of the array, without that wiring, gave code 27 at tt (commit ded3a5a). The found codes leave 9 codes to code 0 at ss_cold_low and 34 to code 63 at ff_hot_high. Over the PVT corners the lowest code found is 6, at ss_hot_low (Bias block, Figures).

### Hand calculation

tests/trimcal.test works the time constant out from unit values. Code c puts 32 + c units of 2120.3 ohm in series (the PDK's nominal unit at 27 C, as in doc/library.md) and 63 - c bit-0 switches, each taken as half the 47.0 ohm measured for trim_string_small's W = 1.5 um switches. The capacitance is 2 x 212.18 fF of MIM, 2 x 33.94 fF of the array's wiring to bot (doc/library.md, MIM array) and a third of the string's poly capacitance, 1.06e-4 F/m2 over 1.409 um by 10.08 um for each unit in series, because that capacitance is spread along the string. At code 18 this gives 55.39 ns against 59.35 ns simulated, 6.7% low. The MIM alone would give 45.4 ns.

### Static current and device stress

With cal low the replica draws only leakage (table above), at most 28 nA from either supply. rst_b is low at the operating point. With rst_b at vdd there the slow latch has no defined state, and at ff_hot_high the operating point left both of its NOR gates at 0.86 V, which drew 55 uA from vdd (`signoff sim signoff/guard.toml trimcal` on the sources of commit fc70b14).

With vdd at 0 V, vdd_ok low and vddio ramped to its corner level over 1 us, the replica drew 4.1 nA (tt), 0.13 nA (ss_cold_low) and 25 nA (ff_hot_high) from a vddio source of its own, averaged over the second microsecond after the ramp, in scratch runs of the testbench (not kept). The current was still falling slowly, at tt from 4.9 nA to 3.5 nA over that microsecond. During the ramp run_io, sample_io and pre_io rose to at most 0.46 V before vdd_ok_b turned the force NMOS on, and the replica's vddio current peaked briefly at 4.6 to 7.1 uA as vddio passed 0.83 to 1.14 V. With vdd_ok held high instead, the shifters settled in undefined states and the replica drew 16.2 uA at tt, 13.3 uA at ss_cold_low and 557 uA at ff_hot_high.

We ran tools/soa.tcl (`-pads vddio`, as the testbench has no pad) on scratch 420 ns transients of the testbench at each corner's found code with cal falling at 300 ns (not kept). No g5v0d10v5 device passed its limits. Inside the PDK's hd flops and gates, nodes between stacked transistors rose to 2.5 V at tt and 3.5 V at ff_hot_high, which the checker counts as 21 pairs at tt, 2 at ss_cold_low and 466 at ff_hot_high. The PDK's hd netlists give their transistors no junction area, so nothing holds such a node down. At ff_hot_high the core inverters of the replica's level shifters add 17 pairs, because vdd itself is the checker's 1.98 V limit.

### Device stress of the standard cells

In CI at commit 93a93ea, with the replica in the top, the eop and jk decks at ff_hot_high with 4 ns edges counted 78 stress pairs each, where the guard without it had counted none. Every pair was on a core device (the replica's hd cells and the core inverters of the level shifters) at a peak of 1.98 V, which is both vdd at that corner and the checker's core limit. In the eop run vdd itself reached 1.980002 V and pgood_lv 1.980260 V, the latter at 371.7 ns, just after the J-to-K edge, so the pad events couple a fraction of a millivolt into the core domain. With the testbench's vdd source made ideal in a scratch copy of that run (not kept) 32 pairs remained. A core device at the limit will count such excursions whatever its size, so the guard's top now holds no core device: the level shifters' input inverters and the pgood_lv inverter are g5v0d10v5 devices on vdd, like the detector's level-down inverters, and the replica stays out of the top until the FSM brings the guard's standard cells in. This conflict between the corner and the limit is a finding for the FSM issue.

### Simulation cost

While the replica was in the top (commits 3215870 and 93a93ea), every whole-guard deck simulated it idle (cal and clk low), so its hd cells added to the matrix load time of every run. We measured the cost in scratch decks (not kept) holding build/netlist/guard.spice, built by `make build/netlist/guard.spice`, with the ff_hot_high models, supplies and temperature, en high, trim code 27 and the pads, clk, cal, arm and clear at 0 V. Each ran `tran 20p 300n 0 20p` (15008 time points) in `ngspice -b` on one thread and then `rusage everything`. The first row is the netlist with the 3-bit counter that the sequence above replaced. The others are commit 3215870, the last with the replica's hd cells removed and run, pre, sample and slow tied to vss through 1 kohm.

| Replica logic | hd cells | hd transistors | Matrix load time (s) | Total analysis time (s) |
| --- | --- | --- | --- | --- |
| counter | 16 | 298 | 50.5 | 84.4 |
| one-shot sequence | 12 | 196 | 31.4 | 52.1 |
| none | 0 | 0 | 19.2 | 30.3 |

The replica's hd cells thus took 31.3 s of matrix load time before and take 12.2 s now, although their transistor count fell only by a third. We did not trace why the load time fell by more than the count.

## Figures

Unless named otherwise, the figures below come from `signoff run signoff/guard.toml`, run by `.ci/run` in a clean clone at commit e1a529e, on the schematic netlist. The jk figures come from the same run at commit ba07cf1, after the jk deck's largest step went from 20 ps to 50 ps.

### With the bias block

The detectors and the comparator take their bias from the bias block, at trim code 18 since commit fc70b14, and the comparator's load has had wider units since commit 15f25c7. The table below is from `.ci/run` in a clean clone of 7f24436 on two CPUs (`taskset -c 0,1`), and the changes named under it are against the same run of 8238286, at code 27 with the earlier load. The bias current at code 18 is 5.97 uA at tt, 5.31 uA at ss_cold_low and 6.73 uA at ff_hot_high (Bias block), against 5.04, 4.48 and 5.66 uA at code 27.

| Corner | Edge (ns) | vt1 / vt2 (mV) | fire1_ns, J / K | skew (mV) | fire2_ns, J / K | lead2_ns, J / K | dribble_s2_fires | soa_violations |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold_low | 4 | 1051.0 / 1006.6 | 1.068 / 1.178 | 80.8 | 0.811 / 0.811 | 3.13 / 3.13 | 0 | 0 |
| ss_cold_low | 20 | 1051.0 / 1006.6 | 1.185 / 1.240 | 80.8 | 1.098 / 1.097 | 5.01 / 4.96 | 0 | 0 |
| tt | 4 | 945.3 / 890.1 | 1.368 / 1.162 | 100.7 | 0.772 / 0.771 | 3.11 / 3.12 | 0 | 0 |
| tt | 20 | 945.3 / 890.1 | 1.138 / 1.196 | 100.7 | 1.019 / 1.018 | 4.99 / 4.96 | 0 | 0 |
| ff_hot_high | 4 | 816.2 / 744.1 | 1.234 / 1.186 | 130.4 | 0.698 / 0.698 | 3.13 / 3.10 | 0 | 0 |
| ff_hot_high | 20 | 816.2 / 744.1 | 1.132 / 1.173 | 130.4 | 0.805 / 0.805 | 4.96 / 4.96 | 0 | 0 |

- The trips in the eop deck rose by 7 to 16 mV with the larger bias, and the gap vt1 - vt2 reads 44.4, 55.2 and 72.1 mV at ss_cold_low, tt and ff_hot_high. detector_order is judged on the trip testbench, which keeps its own 5 uA.
- The skew in the eop deck reads 80.8, 100.7 and 130.4 mV, inside the 30 to 200 mV of comparator_skew, which the cmp testbench judges (Comparator).
- fire1_ns fell by up to 0.10 ns and fire2_ns by up to 0.14 ns. The budgets of 2 ns and 1 ns at ss_cold_low with 4 ns edges hold (1.18 and 0.81 ns).
- jk.windows is 0 at the three corners and jk.floor_v 1.631, 1.630 and 1.631 V at ff_hot_high, ss_cold_low and tt. The upper detectors, which take no bias, read the same rise_v and hyst_mv as at 8238286 to the printed digits.

### Trip points

| Figure | tt | ss_cold_low | ff_hot_high |
| --- | --- | --- | --- |
| trip.vt1_mv | 933.1 | 1047.7 | 790.0 |
| trip.vt2_mv | 880.6 | 1004.0 | 723.5 |
| trip.vt_gap_mv | 52.5 | 43.8 | 66.5 |

In 40 mismatch samples at tt the gap runs from 33.4 mV (sample 18) to 77.2 mV, with a sigma of 10.5 mV, so detector_order (at least 10 mV) is met on the schematic. Since commit 69f88f8 the trip testbench holds the detector block alone, not the whole guard. In the CI run at that commit every trip and gap of the three corners and the 40 samples came out the same as in a fresh-clone run at e825826, to the last printed digit, and the 43 runs took 42.3 s of run time against 1161.6 s before (doc/ci.md). signoff/guard.toml lists det and cmp as cells of their own with no layout yet, and names the block that each of the two testbenches holds, so signoff puts the blocks' schematic netlists into these runs now and their own extractions once Release 3 lays them out. The sweeps of the trip testbench had earlier moved from 1 mV steps over the whole range to a 10 mV sweep and a 0.5 mV sweep around each crossing, which changed no trip by more than 0.03 mV at tt (`signoff sim signoff/guard.toml trip --corner tt`). The eop deck finds the same trips from a DC sweep of the TX sources through the whole channel (933.07 and 880.59 mV at tt with the testbench's 5 uA, 933.56 and 880.94 mV with the bias block at code 27, which gives 5.04 uA), which is the second simulation of this figure. The stretch row detector_trip_target (300 to 500 mV) is missed at every corner and stays on the pending list.

### Scenario-1 fire time

eop.fire1_ns is the time from padp crossing Vt1 (J-ended EOP) or padn crossing Vt2 (K-ended EOP) to fire1 rising through half of vddio. The lead is the time by which fire1 comes before the undershoot minimum of each pad in the same EOP. driven is held high and en is high.

| Corner | Edge (ns) | fire1_ns, J-ended | fire1_ns, K-ended | lead, J-ended padp / padn (ns) | lead, K-ended padp / padn (ns) |
| --- | --- | --- | --- | --- | --- |
| ss_cold_low | 4 | 1.10 | 1.31 | 9.65 / 9.61 | 9.09 / 9.13 |
| ss_cold_low | 20 | 1.23 | 1.31 | 10.52 / 10.66 | 10.36 / 10.24 |
| tt | 4 | 1.62 | 1.42 | 8.58 / 8.56 | 8.35 / 8.37 |
| tt | 20 | 1.24 | 1.33 | 9.97 / 10.03 | 9.66 / 9.62 |
| ff_hot_high | 4 | 1.50 | 1.49 | 7.91 / 7.91 | 7.40 / 7.42 |
| ff_hot_high | 20 | 1.27 | 1.37 | 9.24 / 9.24 | 8.79 / 8.79 |

The budget of 2 ns at ss_cold_low with 4 ns edges is met for both EOP kinds, and every other case is under 1.7 ns. The slowest case is tt with 4 ns edges, not ss_cold_low, because the choke's kick lifts the other pad at the edge. In a run of the eop deck at tt with a behavioural stand-in of the guard (tests/guard.test), padn rose to about 1.0 V at the J-to-SE0 edge, above Vt2 at tt, so the OR falls only when that pad comes back down. We read the faster ss_cold_low case as its higher trips hiding most of that kick. That reading was not simulated on its own. Every fire comes at least 7.4 ns before the undershoot peak, which leaves the legs their 2 ns to half current.

### Scenario-2 fire time and comparator

eop.fire2_ns is the time from padp - padn crossing the comparator's skew, taken from a DC sweep in the same deck, to fire2 rising through half of vddio at the SE0-to-J edge of each two-bit EOP. lead2_ns is the time by which fire2 comes before the padn minimum of that edge. arm rises 104 ns after each SE0 began and the one-bit EOP is armed 83 ns after its SE0 began, through 1 kohm from the testbench. The figures come from `signoff run signoff/guard.toml`, run by `.ci/run` in a clean clone at commit 5f0af15.

| Corner | Edge (ns) | skew in the eop deck (mV) | fire2_ns, J-ended / K-ended | lead2_ns, J-ended / K-ended | dribble_s2_fires | soa_violations |
| --- | --- | --- | --- | --- | --- | --- |
| ss_cold_low | 4 | 84.9 | 0.833 / 0.833 | 3.09 / 3.09 | 0 | 0 |
| ss_cold_low | 20 | 84.9 | 1.180 / 1.180 | 4.89 / 4.83 | 0 | 0 |
| tt | 4 | 95.9 | 0.826 / 0.826 | 3.07 / 3.07 | 0 | 0 |
| tt | 20 | 95.9 | 1.143 / 1.143 | 4.89 / 4.87 | 0 | 0 |
| ff_hot_high | 4 | 116.7 | 0.803 / 0.802 | 3.02 / 3.02 | 0 | 0 |
| ff_hot_high | 20 | 116.7 | 1.019 / 1.019 | 4.89 / 4.89 | 0 | 0 |

The budget of 1 ns at ss_cold_low with 4 ns edges is met. With 20 ns edges the differential crosses the skew more slowly, so the same comparator takes longer, and fire2 still leads the padn minimum by almost 5 ns.

The comparator testbench (benches/cmp) sweeps the pads about a common mode of 0 V and 0.3 V with arm high, times the ready gate from arm in SE0, and reads the supply current with the pads at 0 V. Since commit 69f88f8 it holds the comparator and the detector block, which carries the bias diode and gives the ready gate its SE0 inputs, in place of the whole guard. The figures below come from the CI run at commit 7f24436 on two CPUs, with the wider load of commit 15f25c7. The earlier load gave 96.8 / 92.5, 85.3 / 83.0 and 121.1 / 109.4 mV of skew and 244.7, 227.2 and 277.3 uA armed, in the CI run at commit 5f0af15, with the same ready times.

| Figure | tt | ss_cold_low | ff_hot_high |
| --- | --- | --- | --- |
| cmp.skew_mv at 0 V / 0.3 V | 90.1 / 85.1 | 78.2 / 74.4 | 108.8 / 98.3 |
| cmp.ready_ns | 9.2 | 9.3 | 10.1 |
| supply current, disarmed (uA) | 7.82 | 7.41 | 8.29 |
| supply current, armed (uA) | 246.0 | 228.5 | 280.2 |

In 40 mismatch samples at tt the skew runs from 56.1 to 116.3 mV (mean 91.9 and 86.8 mV at 0 V and 0.3 V common mode, sigma 13.0 and 12.6 mV), so comparator_skew (30 to 200 mV) is met on the schematic. With the earlier load the samples ran from 67.5 to 134.2 mV (`signoff sim signoff/guard.toml cmp --at ibias_ua=5,7.5` at commit 582ea7c), and on the whole guard, in a fresh-clone run at commit e825826, the same seeds gave 73.2 to 128.2 mV (mean 99.7 and 95.7 mV, sigma 14.5 mV). The upper detectors and the window no longer come before the comparator in the netlist, and that alone moves each seed's draw. A scratch copy of the new testbench with those two blocks put back ahead of the comparator gave every sample of the e825826 run exactly. The stretch row comparator_skew_target (50 to 150 mV) is met at the CI corners. The comparator draws nothing while disarmed, so it takes nothing of the idle budget. Armed, it draws about 230 to 280 uA at 5 uA of bias for about 100 ns in each EOP.

### Upper detectors

From the same run (upper bench, slow ramps up and down):

| Figure | tt | ss_cold_low | ff_hot_high |
| --- | --- | --- | --- |
| upper.rise_v, padp / padn | 2.490 / 2.490 | 2.314 / 2.314 | 2.720 / 2.721 |
| falling trip, padp / padn (V) | 1.830 / 1.830 | 1.552 / 1.552 | 2.160 / 2.160 |
| upper.hyst_mv, padp / padn | 660 / 659 | 762 / 763 | 560 / 562 |
| block current, pads at 0 V / J / K (nA) | 0.04 / 0.05 / 0.05 | 0.04 / 0.03 / 0.03 | 0.42 / 14.7 / 14.6 |

upper_trip and upper_hysteresis are met on the schematic at the CI corners. Scratch runs of `signoff sim` with the upper bench at the 42 corners of the PVT specification put the rising trip at 2.1875 V at sf_hot_low and sf_hot_split_down, 12.5 mV under the limit, because the trip follows vddio. That is listed under plan:config:guard_pvt, and a trip reference from the bias block is the planned fix.

### J/K traffic

jk.windows is 0 at the three CI corners with 4 ns edges, so jk_quiet is met on the schematic. Since issue 15 it counts the rising edges of fire1 and fire2, with driven from the upper detectors and arm held low as the FSM would hold it in traffic, and the SOA checker counts 0 on every jk run. The higher pad never falls below 1.63 V (floor_v, 1.632 to 1.640 V over the corners), well above both trips. At 20 ps the same runs gave the same counts and a floor lower by 16 mV at most.

The window's own cases are in tests/window.test, on the whole guard at tt with ideal pad sources and 4 ns edges. The window fires once on a J-to-SE0 and once on a K-to-SE0 edge, and not on SE0-to-J, J-to-K or K-to-J. It does not fire when padp decays from 3.3 V with a 150 ns time constant and driven falls as padp passes 2.5 V. A short K glitch inside the SE0 after a fire does not fire again, and pgood low blocks a fire.

### Static current

The detector block draws 22.1 uA in J and in K at tt, 20.9 uA at ss_cold_low and 23.7 uA at ff_hot_high (trip.i_j_ua and trip.i_k_ua, which agree to 0.02 uA, CI run at commit 69f88f8). Nearly all of it is from vddio. The current holds the 5 uA that the testbench draws through the bias diode, about 2.8 uA in the vcasc branch and about 14.3 uA in the pull-up of the detector whose pad is high. The pull-up carries more than twice the bias because of channel-length modulation in the L = 0.5 mirror. In the window's scratch decks the window alone drew under 12 nA at every corner. A scratch operating point of each block on its own supply at ss_cold_low, from the netlist of the fresh-clone run at e825826, with the pads in J and in K, gave 20.9 uA for the detector block and under 0.1 nA each for the upper detectors, the window and the disarmed comparator. The trip testbench on the whole guard had read 39.4 uA in K at ss_cold_low at commit e825826, at the first point of a DC sweep that started from the previous sweep's state. That reading did not come back at the operating point, and we did not find which node held it. The idle testbench will read the current in a transient.

The plan's idle budget gives the detector pull-ups 8 uA. The detector takes about 17 uA beside the bias diode, so it uses about 9 uA of the 47 uA margin of idle_current (100 uA). The 5 uA through the diode belongs to the bias block's 30 uA once that block drives ibias_det.

### Detector output slew

tests/det.test computes the slope of the ratioed node np at tt as the pull-up current over the node capacitance. The current is the pull-up's drain current at an operating point with padp at 0 V and np held at 0.5 V (13.43 uA). The capacitance is summed from the terms that the device models report at that point (7.78 fF). At 0.5 V the cascode has only 28 mV of overdrive and is still on, so the input NMOS's drain follows np in the lower half of the swing and its terms are part of the sum. The hand figure is 1.727 V/ns against 1.729 V/ns simulated between 0.3 V and 0.7 V on a 4 ns padp edge, a ratio of 0.999 against the 30% allowed (tests/det.test at tt, in the CI run at commit 5f0af15). Before the comparator was added the simulated slope was 1.622 V/ns. The comparator's tail gate (W = 30) now sits on ibias_det, and we read the faster slope as the larger bias node taking less of the kick from np through the pull-up's gate-drain capacitance. That reading was not simulated on its own. Without the input drain the node would hold only 3.90 fF and the hand figure would be twice the simulated slope.

### Ratios-swapped fault

tests/faults/ratios_swapped.patch exchanges the sizes of the input NMOS and the pull-up inside each detector. Because the pull-up is a starved mirror and not a long device, the trip does not move to about 2 V as the plan expected.

| Faulted trip (mV) | tt | ss_cold_low | ff_hot_high |
| --- | --- | --- | --- |
| Vt1 | 1070 | 1180 | 941 |
| Vt2 | 1385 | 1662 | 1239 |

These were made by `signoff sim signoff/guard.toml trip --corner CORNER --samples 0` on a copy of commit ba07cf1 with the patch applied. In the fault run of `signoff run` at e1a529e and again at ba07cf1 the faulted guard opens 7 windows at tt and 14 at ss_cold_low and none at ff_hot_high, so jk_quiet fails on a measured jk.windows and the fault is caught.
