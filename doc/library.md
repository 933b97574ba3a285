# Primitive library

Every cell of the library is drawn by a Magic Tcl generator in lib/ from the PDK's device generators (magic::gencell) and its own wiring, rings and labels. The PDK devices are instanced from $PDK_ROOT at build time and nothing of the PDK is copied into the repository. `make layouts` draws each example in its own folder under build/mag/ and writes build/gds/CELL.gds, and `make netlists` netlists the xschem schematics in cells/. Ports are labelled on metal (metal1, or metal2 where a strap carries the net) in the top cell of every example.

All nine generators of the plan exist, each with two examples. The table below gives each generator's examples and the worst figure of its characterisation over the three CI corners, and the sections that follow give its parameters, its examples and every figure with the run that made it.

The sizes are the bounding boxes of build/gds/CELL.gds and the areas are signoff's CELL.area_um2, both from the CI run at commit 65d6b60 (`bash .ci/run` on a clean clone with an empty HOME). The fourteen examples that existed before have the same sizes and areas as in the runs that first recorded them (commits 6983542, f353b59 and c3fbdc1). The worst figures are those that `signoff run signoff/primitives.toml` judged in the same CI run.

| Generator | Small example, size (um) and area (um2) | Large example, size (um) and area (um2) | Worst figure at the CI corners | Row |
| --- | --- | --- | --- | --- |
| ratioed_inverter | 3.58 x 13.89, 49.7 | 23.54 x 13.81, 325.1 | trip 936.96 mV (small, ss_cold_low) | detector_trip (stretch, 300 to 500 mV), missed |
| ptap_ring | 7.55 x 17.86, 134.8 | 28.31 x 18.58, 526.0 | none | DRC and LVS only |
| nwell_ring | 11.98 x 22.29, 267.0 | 33.54 x 23.81, 798.6 | none | DRC and LVS only |
| dnwell_ring | 50.14 x 26.84, 1345.8 | 63.96 x 52.38, 3349.9 | none | DRC and LVS only |
| centroid_pair | 28.44 x 11.47, 326.2 | 31.84 x 20.24, 644.4 | offset 8.81 mV (3 sigma of 40 samples, small, tt) | pair_offset (stretch, at most 10 mV), met |
| cascode_mirror | 36.86 x 8.91, 328.4 | 45.51 x 22.21, 1010.8 | ratio error -0.62% (ff_hot_high) | mirror_ratio (within 5%), met |
| mim_array | 51.66 x 32.04, 1655.2 | 77.66 x 67.80, 5265.3 | ratio error 0.145% (3 sigma of 40 samples, small, tt) | mim_matching (stretch, at most 0.5%), met |
| trim_string | 59.33 x 47.56, 2821.7 | 72.62 x 60.84, 4418.2 | step error 0.200 LSB (ss_cold_low), span 82.03% (ff_hot_high) | trim_dnl (at most 0.5 LSB) and trim_span (at least 60%), met |
| pnp_bias | 26.72 x 26.72, 714.0 | 39.60 x 39.60, 1568.2 | delta-VBE error 2.419% (small, 10 uA, ff_hot_high) | delta_vbe (within 5%), met |

## Ratioed inverter

The detector of the guard is a ratioed inverter on vddio whose input NMOS faces the pad. Both devices are g5v0d10v5. The input NMOS sits in its p-tap guard ring with its gate contacts on the bottom side, and the pull-up PMOS sits above it in its n-tap ring with its gate contacts on the top side. Sources are strapped in metal2 to the rings, and the drains meet on a metal1 bar between the two rings.

| Parameter | Default | Meaning |
| --- | --- | --- |
| nw, nl, nnf | 4, 0.5, 2 | input NMOS finger width, length (um) and fingers |
| pw, pl, pnf | 1, 1, 1 | pull-up PMOS finger width, length (um) and fingers |
| pullup | starved | `starved`: the PMOS gate is the bias input vbp; `long`: the PMOS gate is tied to vss |
| cascode, cw, cl | 0, 1, 0.5 | `1` adds a one-finger cascode NMOS of width cw and length cl (um) between the input drains and out, its gate on the input vcasc |

The long pull-up is the form the plan started from. It gives 1.5 uA into the detector node, which is far too slow for the scenario-1 undershoot (design review, finding 2). The starved form takes its gate from a mirror, so the NMOS ratio against the bias sets the trip and the bias current sets the speed.

| Example | Input NMOS | Pull-up | Ports | Size (um) | Area (um2) |
| --- | --- | --- | --- | --- | --- |
| ratioed_inverter_small | W = 8 (2 x 4), L = 0.5 | W = 1, L = 1, gate on vbp | in, vbp, out, vddio, vss | 3.58 x 13.89 | 49.7 |
| ratioed_inverter_large | W = 40 (8 x 5), L = 0.5 | W = 0.42, L = 20, gate on vss | in, out, vddio, vss | 23.54 x 13.81 | 325.1 |

### Cascode option

With `cascode 1` the cascode NMOS sits in a p-tap ring of its own on top of the input NMOS's ring. A metal1 bar across the meeting rings joins the input drains to its source, and its drain rises to the output bar. Its gate contact is on the top side and leaves by via1 and metal2 to the metal1 port vcasc on the right. With the default `cascode 0` the two examples are drawn as before, and a layer-by-layer XOR of their GDS before and after the option was added is empty.

The guard's detector block (cells/det.sch) uses two cells drawn with it, listed in lib/examples.tcl as guard cells and built by `make layouts` (GUARD_CELLS in the Makefile). Both have the ports in, vbp, vcasc, out, vddio and vss. Their sizes are the bounding boxes of build/gds/CELL.gds, and their areas are the CELL.area_um2 that `signoff run signoff/guard.toml` printed in CI at commit 7a8470f. The two are the same size, because the pull-up sets the width and both input NMOS have 4 um fingers.

| Guard cell | Input NMOS | Cascode NMOS | Pull-up | Size (um) | Area (um2) |
| --- | --- | --- | --- | --- | --- |
| ratioed_det_p | W = 4, L = 0.5 | W = 1, L = 0.5, gate on vcasc | W = 2 (2 x 1), L = 0.5, gate on vbp | 3.87 x 17.16 | 66.4 |
| ratioed_det_n | W = 8 (2 x 4), L = 0.5 | W = 1, L = 0.5, gate on vcasc | W = 2 (2 x 1), L = 0.5, gate on vbp | 3.87 x 17.16 | 66.4 |

The bias block (cells/bias.sch) and the RC replica (cells/trimcal.sch) use four more guard cells, drawn by the cascode mirror and trim string generators and built the same way. The bias block holds bias_r1 twice, as R1 and as the supply check's xrd. signoff/guard.toml also lists mim_array_small, the replica's capacitor, so that its extraction is checked there and the bias and trimcal testbenches can take it (doc/guard.md, Bias block, Testbench). All four passed drc and lvs in `signoff run signoff/guard.toml --only drc,lvs` at commit 3215870. The areas below are the CELL.area_um2 of that run, and the sizes are the bounding boxes of the build/gds/CELL.gds it checked.

| Guard cell | Generator and parameters | Devices | Ports | Size (um) | Area (um2) |
| --- | --- | --- | --- | --- | --- |
| bias_sink | cascode_mirror, nmos, ratio 1, 2 reference units, 1 row | D O R R O D, mirror W = 2, L = 4, cascode W = 2, L = 2 | iref, vcasc, iout, vss | 31.55 x 8.39 | 264.7 |
| bias_r1 | trim_string, nmos, head 32, 4 rows | 95 units of 1.41 x 3.5, 13 dummies, switch unit W = 6, L = 0.5 | a, b, t0 to t5, vddio, vss | 59.33 x 64.74 | 3841.0 |
| bias_r2 | trim_string, nmos, head 32, 3 rows | 95 units of 0.69 x 13, 10 dummies, switch unit W = 1.5, L = 0.5 | a, b, t0 to t5, vddio, vss | 59.33 x 80.56 | 4779.6 |
| rc_string | trim_string, nmos, head 32, 4 rows | 95 units of 1.41 x 8, 13 dummies, switch unit W = 3, L = 0.5 | a, b, t0 to t5, vddio, vss | 59.33 x 79.74 | 4731.0 |

The mirror generator needs an even number of output columns in a row, so it cannot draw one output column beside one reference column. bias_sink therefore draws each W = 4 device of its schematic as two units of W = 2, which LVS merges into one. Its four dummies are W = 2 against W = 4 in the schematic, and LVS drops shorted dummies without comparing them. With 95 units 1.41 um wide, three rows leave no room for the risers of bit 5 and the generator stops. bias_r1 and rc_string are drawn in four rows, which keep the bank within the width of the switch row, where two rows would be about 99 um wide (scratch builds, not kept). The schematics of the three strings hold the dummies as drawn, 13 for four rows and 10 for three.

### Testbench

The testbench (benches/ratioed/) places each example twice, once for each input ramp, and loads every copy with a level-down inverter on vdd (nfet_g5v0d10v5 W = 1, L = 0.5 and pfet_g5v0d10v5 W = 2, L = 0.5). The bias of the small example is a diode-connected pfet_g5v0d10v5 (W = 1, L = 1) fed by 4 uA, a 1:1 mirror.

| Figure | Definition |
| --- | --- |
| ratioed.trip_mv | input voltage at which the level-down output crosses vdd/2, from a DC sweep at the corner's vddio |
| ratioed.delay_ns | time from the input crossing that trip to the level-down output crossing vdd/2, on a ramp falling from vddio to -0.7 V |

Both names are printed once for every case, so that a row on them judges all of them. The names trip_small_mv, trip_large_mv and delay_EXAMPLE_RAMP_ns carry the same values for quoting one case.

### Figures

The figures below are from the extracted netlists, made by `signoff sim signoff/primitives.toml ratioed --corner CORNER` at commit 6983542.

| Figure | Example | Ramp | tt | ss_cold_low | ff_hot_high |
| --- | --- | --- | --- | --- | --- |
| trip (mV) | small | | 793.6 | 937.0 | 608.6 |
| trip (mV) | large | | 644.4 | 810.5 | 421.4 |
| delay (ns) | small | 0.8 V/ns | 3.79 | 4.08 | 3.71 |
| delay (ns) | small | 0.165 V/ns | 3.13 | 3.40 | 3.19 |
| delay (ns) | large | 0.8 V/ns | 30.6 | 42.9 | 23.7 |
| delay (ns) | large | 0.165 V/ns | 32.2 | 42.9 | 27.3 |

The starved pull-up is eight to ten times faster than the long one. The trip of the small example sits at the top of the 0.5 to 0.8 V aimed at for tt, and both examples miss the stretch row detector_trip (300 to 500 mV) at tt. That row is on the pending list with its best figure.

At ss_cold_low the two delays of the large example agree to within 1 ps. We read this as the cold subthreshold slope at work: the NMOS current falls far below the 1.5 uA pull-up just past the trip on either ramp, so the node charges at a nearly constant current from nearly the same start. This explanation was not simulated separately.

### Hand calculation of the tt trip

The trip was estimated from the BSIM4 parameters of the PDK's tt models (the bins for each finger: nhv_model.35 and .28 for the NMOS of the small and large examples, phv_model.32 and .43 for their PMOS) at 27 C. The level-down gate switches with its input at 0.834 V, so at the trip the input NMOS has Vds = 0.83 V, the PMOS has Vsd = 2.47 V, and both are saturated.

- NMOS threshold. The binned VTH0 with its length, width, temperature and DIBL terms gives 0.835 V for the small example and 0.838 V for the large one (ngspice reports 0.836 V and 0.835 V).
- Subthreshold slope. n = 1 + NFACTOR Cdep/Cox + CIT/Cox is 1.096 and 1.084. With MINV = 0 the effective slope is 2 n kT/q, 56.7 mV and 56.1 mV per e-fold.
- Small example. The pull-up gives 4 uA. With beta = 3.13 mA/V2, Abulk = 1.336 and an output factor of 1.45 for DIBL, the NMOS carries 4 uA at Vgs - Vth = -22.7 mV (moderate inversion). The trip is 0.812 V against 793.6 mV simulated, 2.3% high.
- Large example, PMOS. |Vth| = 0.929 V, so Vgsteff = 2.371 V. With mu_eff = 0.0111 m2/Vs and Abulk = 1.187 the square law gives 1.53 uA (1.58 uA simulated).
- Large example, NMOS. With beta = 15.8 mA/V2 and an output factor of 1.69, 1.53 uA needs Vgs - Vth = -166.7 mV (deep subthreshold). The trip is 0.671 V against 644.4 mV simulated, 4% high.

A factor of two in the pull-up current moves the hand result by about 40 mV, so the 18 mV and 27 mV errors resolve it, though only just for the large example. A square law alone gives 0.886 V for the small example (12% high), because its NMOS is in moderate inversion. Channel-length modulation of the NMOS is left out and would lower both hand results.

## P-tap ring

A p-tap guard ring (thick-oxide p+ tap, contacts, local interconnect and metal1 all round) in the substrate. The opening is either empty and centred on the origin, or holds an instance of the cell named by `enclose`. Around a cell, the ring labels every port of that cell again in its own top cell, in the same order, and is tied to the port named by `port` with a metal3 strap to the nearer side.

| Parameter | Default | Meaning |
| --- | --- | --- |
| width, height | 4, 4 | opening of a bare ring (um) |
| ring | 0.6 | tap width (um) |
| port | vss | the ring's net |
| enclose | (none) | cell placed in the opening |
| margin | 1.2 | room between that cell's bounding box and the tap (um) |

| Example | Contents | Size (um) | Area (um2) |
| --- | --- | --- | --- |
| ptap_ring_small | ratioed_inverter_small, ring 0.6 um, tied to vss | 7.55 x 17.86 | 134.8 |
| ptap_ring_large | ratioed_inverter_large, ring 1 um, tied to vss | 28.31 x 18.58 | 526.0 |

## N-well ring

An n-well collector ring with a thick-oxide n+ tap. The n-well reaches 0.4 um past the tap on each side, where the PDK asks for 0.33 um. The parameters are those of the p-tap ring, with port vddio and a margin of 1 um to the inner edge of the n-well.

| Example | Contents | Size (um) | Area (um2) |
| --- | --- | --- | --- |
| nwell_ring_small | ptap_ring_small, ring 0.6 um, tied to vddio | 11.98 x 22.29 | 267.0 |
| nwell_ring_large | ptap_ring_large, ring 1 um, tied to vddio | 33.54 x 23.81 | 798.6 |

The ring examples are built as a pad-facing device is placed in the guard: the detector in its p-tap ring, and that in an n-well collector ring. A bare ring holds no device, and signoff's LVS refuses a schematic without one, so the examples wrap the detector examples and LVS compares the whole assembly. The ring cells have no testbench. They are judged by DRC and LVS only.

## Deep n-well ring

A deep n-well under the cell named by `enclose`, with an n-well collector ring and a thick-oxide n+ tap along its edge. It is meant for the comparator and the bias block, which sit away from the pad-facing legs, so that electrons injected into the substrate at an undershoot are collected before they reach them. The nfets of the enclosed cell then sit in an isolated p-well, tied by that cell's own p-tap ring. An n-well inside the deep n-well joins it, so a pfet well of the enclosed cell must be on the ring's net.

The PDK asks the n-well to overlap the edge of the deep n-well by 1.03 um inside and 0.4 um outside. The n-well ring is as wide as the tap plus 0.8 um, and at least 1.5 um, with the tap in its middle. The deep n-well ends 0.4 um inside the ring's outer edge, which leaves at least 1.1 um of overlap inside.

| Parameter | Default | Meaning |
| --- | --- | --- |
| width, height | 8, 8 | opening of a bare ring, inside the n-well (um) |
| ring | 0.6 | tap width (um) |
| port | vddio | the ring's net |
| enclose | (none) | cell placed in the opening |
| margin | 1.0 | room between that cell's bounding box and the inner edge of the n-well (um) |

Around a cell, the ring labels every port of that cell again in the same order. Where that cell has a port of the ring's name, a strap joins the ring to it from the end of its label nearer a side of the ring, in metal2, or in metal3 where metal2 would come within 0.3 um of a shape in the enclosed cell's top level. Shapes inside the PDK's device cells are not looked at, so LVS has the last word on that strap. A strap from the middle of the label, as the p-tap ring draws it, would cross the code inputs of a trim string. Where the cell has no such port, the ring adds it as a last port on its own bottom side.

| Example | Contents | Ports | Size (um) | Area (um2) |
| --- | --- | --- | --- | --- |
| dnwell_ring_small | cascode_mirror_large, ring 0.6 um, tied to vddio | iref, vcasc, iout, vss, vddio | 50.14 x 26.84 | 1345.8 |
| dnwell_ring_large | trim_string_small, ring 0.6 um, tied to vddio | a, b, t0 to t5, vddio, vss | 63.96 x 52.38 | 3349.9 |

The examples hold what the bias block will hold: its nmos mirror and its resistor string, whose switch inverters have their pfets in n-wells on vddio. As with the other rings, LVS needs a device inside, and the ring cells are judged by DRC and LVS only.

signoff extracts the flattened GDS. On GDS input Magic draws p-well only under p-taps and n-diffusions, grown by 0.13 um and closed over gaps under 0.84 um, and inside a deep n-well that p-well is no longer the substrate. An nfet that its cell does not tap that closely would float in the extraction. In both examples every nfet body is on vss and every pfet body on vddio (92 nfets in the small example, 69 nfets and 6 pfets in the large one, read from the extraction of the sign-off run at commit 65d6b60). The substrate outside the ring has no tap in these cells, and signoff ties that node to ground. The level above must tap it.

## Centroid pair

A common-centroid pair of pfet_g5v0d10v5 units for the comparator's input stage. Every unit is its own PDK device, so that the gates of the two sides can be wired apart, and all units share one n-well with one n-tap ring. The n-well, the ring and every terminal of the dummies are on the common source s. Each row is a palindrome with a dummy at both ends, and a second row repeats the first with A and B exchanged (ABBA over BAAB). Unequal unit counts give a skewed pair, placed so that both centroids still coincide (6:2 in two rows gives AABA over ABAA). A count that cannot be centred, such as 3:1 in one row, stops the generator with an error.

Three metal2 straps cross every unit of a row (da above the centre line, s on it, db below it), so both sides see the same crossings. Single-finger units are mirrored on alternate slots, which gives each side as many drains on the left as on the right. A gates rise to a metal1 bus above the row and B gates drop to one below it. In two rows, four metal3 tracks outside the array join the rows, ga and da on the left, db and gb on the right.

| Parameter | Default | Meaning |
| --- | --- | --- |
| w, l, nf | 5, 2, 1 | unit finger width and length (um), fingers per unit; w at least 1.6 um |
| units_a, units_b | 2, 2 | units of each side over the whole array |
| rows | 1 | 1 or 2; two rows need even counts |
| ring, margin | 0.6, 0.6 | n-tap ring width and its space to the array (um) |

| Example | Arrangement | Unit | Gate area per side (um2) | Size (um) | Area (um2) |
| --- | --- | --- | --- | --- | --- |
| centroid_pair_small | D ABBA D | W = 6, L = 3 | 36 | 28.44 x 11.47 | 326.2 |
| centroid_pair_large | D ABBA D over D BAAB D | W = 6, L = 3 | 72 | 31.84 x 20.24 | 644.4 |

The ports are ga, gb, da, db and s, in that order. In the extracted large example the wiring capacitances of the two sides are equal (da and db 8.15 fF to s each, ga and gb 11.69 fF each). In one row the A gates sit beside the dummies and the B gates beside each other, so in the small example ga carries 6.33 fF to s against 6.23 fF for gb, while da and db are equal (3.76 fF). The second row of the large example averages this out. These capacitances are from the signoff extraction of the run in the sign-off section.

### Testbench

The testbench (benches/pair/) feeds each example from an ideal tail current source on vddio, 20 uA for the small example and 40 uA for the large one, so both run at the same current density. The gates sit at a common mode of 0.3 V, one of the two at which the comparator's skew is measured, and the drains are held at 0.3 V through ammeters. A DC sweep of v(ga) - v(gb) from -60 mV to 60 mV in 0.1 mV steps finds the point where the two drain currents are equal.

| Figure | Definition |
| --- | --- |
| pair.offset_mv | v(ga) - v(gb) at which the drain currents of the small example are equal |
| pair.offset_small_mv, pair.offset_large_mv | the same for each example |

The deck stops with an error when a pair does not balance inside the sweep, when it balances more than once, or when the two drains together carry less or more than the tail current by over 1%. pair.offset_mv is the small example's alone, because a mismatch statistic takes one value from each sample.

### Figures

All three runs were made at commit f353b59.

| Run | Netlist | Samples | Sigma, small (mV) | Sigma, large (mV) | Row figure (mV) |
| --- | --- | --- | --- | --- | --- |
| `signoff sim signoff/primitives.toml pair --corner tt` | extracted | 40 | 3.00 | 2.42 | 8.81 |
| the same with `--schematic` | schematic | 40 | 2.14 | 2.36 | 6.85 |
| the same with `--samples 300` | extracted | 300 | 2.94 | 2.18 | 8.63 |

The row figure is the one that signoff judges against the stretch row pair_offset (3 sigma about the mean, at most 10 mV), and it is met. The large example would meet it with more margin. The schematic and the extracted netlist number their devices differently, so the same seeds draw different shifts for each device. A 40-sample sigma has a standard error of about 11%, and the small example's 2.14 mV against 3.00 mV is about two standard errors of their difference.

### Pelgrom estimate

The PDK's combined models give the pfet_g5v0d10v5 a single mismatch term, a threshold shift of 12 mV um / sqrt(W L) for each device (sw_mm_vth0, marked in the model file as an estimate). Its oxide-thickness term is commented out, so the current factor does not vary. A side of n equal units in parallel averages the shifts of its units, and the offset is the difference of the two sides, so

sigma = sqrt(2) x 12 mV um / sqrt(n W L)

which gives 2.83 mV for the small example (n W L = 36 um2) and 2.00 mV for the large one (72 um2). The 300-sample run gives 2.94 mV and 2.18 mV, 4% and 9% above the estimate, with a standard error of about 4%. A factor of two in the estimate would be plain at either example.

## Cascode mirror

A low-voltage cascode current mirror of g5v0d10v5 units, the limiter and bias mirror of the guard. Every column stacks a mirror unit on the rail side and a cascode unit above it. A reference column has its mirror gate on iref, its cascode gate on vcasc and its cascode drain on iref, so the diode connection runs from the reference cascode's drain to the mirror gates. An output column has the same gates, its mirror drain on the shared internal net no and its cascode drain on iout. The output current is ratio times iref, and vcasc must hold the mirror units just in saturation.

We first drew the self-biased stacked form, in which each unit of the reference column is diode-connected. Its reference side needs two gate-source drops plus the cascode's body effect. In scratch simulations of that form at tt (not kept) it took 2.58 V for the large example and 3.38 V for the small one, against a vddio of 3.3 V at tt and 2.97 V at ss_cold_low, so the form was dropped. The low-voltage form needs one gate-source drop at iref and about 0.5 V across an output.

Each unit is its own PDK device, drawn with `guard 0`. The nmos form sits in one p-tap ring on vss and the pmos form in one shared n-well with an n-tap ring on vddio. One row holds the reference columns in the middle with the output columns split evenly on both sides, and a dummy column at both ends. Two rows place the second row upside down, so that the cascode rows meet on one shared vcasc bar in the middle and the mirror rows sit outside, and each row holds half of the reference columns. Every output column has the same local wiring. A wide metal2 strap over each mirror row carries the rail and is tied to the ring at both ends.

| Parameter | Default | Meaning |
| --- | --- | --- |
| form | nmos | nmos (rail vss, p-tap ring) or pmos (rail vddio, n-well and n-tap ring) |
| ratio | 4 | output columns per reference column |
| ref_units | 1 | reference columns, even for two rows |
| rows | 1 | 1 (interdigitated) or 2 (common centroid) |
| w, l, nf | 2, 1, 1 | mirror unit finger width and length (um) and fingers |
| cw, cl | w, l | cascode unit width and length (um), cw at least 1.5 um |
| ring, margin | 0.6, 0.5 | tap ring width and its space to the array (um) |

| Example | Form | Arrangement | Mirror unit | Cascode unit | Size (um) | Area (um2) |
| --- | --- | --- | --- | --- | --- | --- |
| cascode_mirror_small | pmos, 1:4 | D O O R O O D | W = 2, L = 2 | W = 2, L = 4 | 36.86 x 8.91 | 328.4 |
| cascode_mirror_large | nmos, 1:20 | two rows of D, 10 O, R, 10 O, D | W = 4, L = 1 | W = 4, L = 1 | 45.51 x 22.21 | 1010.8 |

The ports are iref, vcasc, iout and the rail (vddio or vss), in that order. iref, vcasc and the rail are labelled on metal1 and iout on metal2. In both examples the signal ports lie inside the closed metal1 of the ring, so a cell above reaches them from above with vias. The small example's cascode is 4 um long. With a 2 um cascode the output current rose with headroom near the top of the range, by 6.4% at ff_hot_high with 3.56 V of headroom in a scratch run (not kept). We attribute the rise to impact ionisation in the cascode, which was not simulated separately. At 4 um it is gone.

Both mirror cells are extracted with wiring resistance (`parasitics = "rc"` in signoff/primitives.toml), because the large example carries 1 mA along its rail strap. The reference columns sit in the middle, furthest from the ring ties, and the strap resistance raises the large example's error by 0.09 to 0.14 points. That comparison is the run of the sign-off section against the same command at the same commit with the two `[[cell]]` entries removed, so that wiring capacitance alone is extracted.

### Testbench

The testbench (benches/mirror/) feeds iref of each example from an ideal current source, 5 uA for the small example and 50 uA for the large one (25 uA for each reference column). vcasc comes from a diode-connected PDK device fed by one unit current: a pfet_g5v0d10v5 of W = 1, L = 8 at 5 uA for the small example and an nfet_g5v0d10v5 of W = 2, L = 3 at 25 uA for the large one. At tt with 2 V of headroom this leaves 0.71 V across the small example's mirror units and 0.45 V across the large one's, against gate overdrives of about 0.59 V and 0.38 V (estimated as 2 Id / gm). The case mirror-rout-hand below prints both voltages. The output is held through an ammeter at a headroom swept from 0 V to vddio in 10 mV steps, where the headroom is the voltage from the mirror's rail to iout.

| Figure | Definition |
| --- | --- |
| mirror.ratio_err_pct | 100 (iout / (ratio iref) - 1), the least and the greatest over a headroom of 1.2 V up to vddio, for each example |
| mirror.rout_mohm | output resistance, the inverse slope of iout against headroom at 2 V, for each example |

The stated compliance range is a headroom of 1.2 V up to vddio, at every corner. Both figures are printed small before large, and ratio_err_pct carries four values, so that the row mirror_ratio judges the least and the greatest error of both examples. The names ratio_err_EXAMPLE_min_pct, ratio_err_EXAMPLE_max_pct and rout_EXAMPLE_mohm carry the same values for quoting one case. The deck stops with an error when the sweep ends below the range, when an error cannot be read over it, or when an output current does not rise with its headroom.

### Figures

The figures are from the extracted netlists (resistance and capacitance), made by `signoff run signoff/primitives.toml` at the commit given in the sign-off section.

| Figure | Example | tt | ss_cold_low | ff_hot_high |
| --- | --- | --- | --- | --- |
| least ratio error (%) | small | -0.33 | -0.08 | -0.62 |
| greatest ratio error (%) | small | 0.09 | 0.06 | 0.59 |
| least ratio error (%) | large | 0.13 | 0.13 | 0.15 |
| greatest ratio error (%) | large | 0.34 | 0.32 | 0.41 |
| output resistance (Mohm) | small | 96.6 | 109.5 | 51.2 |
| output resistance (Mohm) | large | 1.19 | 1.10 | 1.23 |

The binding row mirror_ratio (within 5%) is met at the three corners with at least 4.38 points of margin. Below the range the error falls steeply, because the mirror units leave saturation.

### Hand calculation of the output resistance

Each output column is a cascode over a mirror unit, with resistance ro2 + ro4 + (gm4 + gmb4) ro4 ro2, and the columns are in parallel. The case mirror-rout-hand of tests/mirror.test takes gm, gmbs and gds of one output column from an operating point of the schematic netlist at tt with 2 V of headroom, applies this formula, and compares it with the bench's own slope on the same netlist. At the commit of the sign-off section it printed:

| Example | Columns | By hand (Mohm) | Simulated (Mohm) |
| --- | --- | --- | --- |
| small | 4 | 96.29 | 96.79 |
| large | 40 | 1.211 | 1.219 |

The case fails beyond 10%. The body transconductance alone is about a fifth of the cascode's gain (gmbs is 3.07 uS against a gm of 11.4 uS for the small cascode), so a formula without it, or with the wrong number of columns, would fail the case.

## MIM array

An array of cap_mim_m3_1 units for the RC time base and its replica. Every unit is its own PDK device of side `unit`, and a ring of dummy units one unit wide surrounds the active array. The bottom plates (metal3) of all units, dummies included, form the port bot, and the top plates of each group are wired in metal4 to their own port. Every dummy has both plates on bot. The groups are placed common-centroid: two groups as ABBA over BAAB, and four groups as ABBA, CDDC, CDDC, ABBA from the top, so that each quadrant holds each group once. A count that cannot be split into equal groups with coincident centroids stops the generator with an error.

All units face the same way, so every top plate has the same neighbours whatever its group. A row reaches the metal4 tracks of its two groups in the channels above and below it, with a bot track between them, and every track runs the full width to metal3 spines on both sides, where bot spines sit between the group spines. The wiring of each group is therefore alike. An earlier draft with the left half mirrored gave the four groups of the large example 46.0, 40.6, 37.7 and 39.1 fF of wiring to bot in a scratch extraction (not kept), because the outer columns saw a contact strip and the inner ones another group's plate.

| Parameter | Default | Meaning |
| --- | --- | --- |
| unit | 5 | side of a square unit (um) |
| cols, rows | 4, 2 | active array, without the dummy ring |
| groups | 2 | groups of equal size, 2 or more |
| track, space | 0.4, 0.6 | metal4 and metal3 track width and spacing (um) |

| Example | Pattern | Unit | Units per group | Size (um) | Area (um2) |
| --- | --- | --- | --- | --- | --- |
| mim_array_small | ABBA over BAAB | 5 x 5 | 4 | 51.66 x 32.04 | 1655.2 |
| mim_array_large | ABBA, CDDC, CDDC, ABBA | 8 x 8 | 4 | 77.66 x 67.80 | 5265.3 |

The ports are the groups in order (ca, cb for the small example, ca to cd for the large one) and then bot. Groups are labelled on metal4 and bot on metal3. In the extraction of the sign-off run at commit 73ba2f8, the wiring adds 105.1 fF to the small example and 368.4 fF to the large one, and each group net sees 33.94 to 33.95 fF (small) or 65.98 to 66.05 fF (large) of it towards bot. Part of that is the unit itself: a lone 5 um unit extracted 2.61 fF from its top plate to bot in a scratch extraction (not kept).

### Testbench

The testbench (benches/mim/) drives every top plate of both examples with the same 1 V test signal at 1 MHz and holds bot at ground. Each group's capacitance is the imaginary part of its source current over 2 pi f. Since the top plates move together, the coupling between groups carries no current, and each source sees its own group with its wiring to bot and to the substrate.

| Figure | Definition |
| --- | --- |
| mim.ratio_err_pct | 100 (C(ca) / C(cb) - 1) of the small example |
| mim.ratio_err_large_pct | the same for the large example |
| mim.spread_large_pct | 100 (greatest - least) / mean over the four groups of the large example |
| mim.c_ff_EXAMPLE_GROUP | capacitance of each group (fF) |

mim.ratio_err_pct is the small example's alone, because a mismatch statistic takes one value from each sample. The deck stops with an error when a group shows no capacitance.

### Figures

The nominal figures are from `signoff sim signoff/primitives.toml mim --corner CORNER --samples 0` on the extracted netlists, and the mismatch figures from the same command at tt without `--samples`, which runs the 40 samples of the stretch row mim_matching. All were made at commit c3fbdc1.

| Figure | tt | ss_cold_low | ff_hot_high |
| --- | --- | --- | --- |
| small, ca and cb (fF) | 247.68, 247.70 | 280.89, 280.91 | 217.44, 217.46 |
| large, ca to cd (fF) | 601.03, 601.02, 601.02, 601.09 | 676.03, 676.02, 676.02, 676.09 | 531.62, 531.61, 531.60, 531.68 |
| small, ratio error (%) | -0.006 | -0.005 | -0.007 |
| large, spread (%) | 0.012 | 0.011 | 0.014 |

| Mismatch at tt, 40 samples | small | large |
| --- | --- | --- |
| sigma of the ratio error (%) | 0.0558 | 0.0318 |
| 3 sigma (%) | 0.167 | 0.095 |

The stretch row mim_matching (at most 0.5%) is met by the small example. signoff places its 3 sigma about the sample mean of -0.023%, from -0.190% to +0.145%, and judges 0.145%. The wiring adds the same capacitance to every group to within 0.02 fF in the small example and 0.07 fF in the large one, so the systematic error is a few thousandths of a percent. The corners move every group together by +13% and -12%, which is the MIM spread that the trim must absorb.

### Hand calculation

The PDK's combined model gives a unit 2 fF/um2 over a plate grown by 0.15 um on each side, so a group of four holds 8 (unit + 0.15)^2 fF, which is 212.18 fF at 5 um and 531.38 fF at 8 um. The case mim-hand of tests/mim.test runs the testbench on the schematic at tt, and in the CI run at commit 73ba2f8 it found 212.18 fF and 531.38 fF. The case fails beyond 1 fF. The extracted groups hold 16.7% (small) and 13.1% (large) more, which is their wiring.

The model's mismatch term is 0.47% / sqrt(A) for a unit of plate area A in um2. A group of four averages four units, the ratio of two groups adds two groups' variances, and the wiring dilutes the result by the ratio of device to total capacitance:

sigma = sqrt(2) x 0.47% / sqrt(4 A) x C(devices) / C(total)

which gives 0.0552% for the small example (A = 26.5 um2, 212.2 of 247.7 fF) and 0.0360% for the large one (A = 66.4 um2, 531.4 of 601.0 fF), against 0.0558% and 0.0318% from 40 samples, whose standard error is about 11%.

## Trim string

A res_high_po string with a 6-bit binary trim, the resistor of the guard's RC time base and of its bias. From port b upwards the string holds the bit-0 segment (one unit), the segments of bits 1 to 5 (2 to 32 units) and a fixed head of `head` units up to port a. Every unit is its own PDK device of width class w and length l, with its body on vss. A code bit tk that is high opens the switch across its segment, so the resistance rises with the code.

The switch of bit k is 2^(5-k) unit transistors in parallel, so bit 0 has 32 and bit 5 has one. A shorted segment then leaves a switch resistance in the same proportion as its own resistance, and every code step is one unit less one bit-0 switch. The switches only move the end points, code 0 by 63 bit-0 switches. With six equal switches the step into code 32 would instead grow by four switch resistances, so holding it within 0.13 LSB would take six switches as wide as the present bit-0 switch, three times the total width. The unit transistors are single fingers in the schematic, because the PDK's g5v0d10v5 models failed their parameter check at several widths with nf > 1 in scratch runs (not kept), for example W = 1 um with nf = 16 and W = 1.5 um with nf = 4. In the layout each bit is one multi-finger PDK device, which Magic extracts as separate fingers.

The switches sit on the side of the string where b is held at a rail, where their gate drive is full:

- nmos form. The switches are nfet_g5v0d10v5 with b at vss. Each is driven by its own inverter on vddio (nfet_g5v0d10v5 W = 1, pfet_g5v0d10v5 W = 2, L = 0.5) from tk.
- pmos form. The switches are pfet_g5v0d10v5 in an n-well on vddio with b at vddio, and tk drives their gates directly.

The resistors sit in rows, joined in series as a serpentine, with a dummy unit at each end of every row and both terminals of every dummy on vss. One p-tap ring on vss surrounds the bank. Below it a channel of seven metal2 tracks carries the segment joints down to the switch row, where the bits sit from 0 on the left to 5 on the right.

| Parameter | Default | Meaning |
| --- | --- | --- |
| form | nmos | nmos (switches to b at vss, with inverters) or pmos (switches to b at vddio) |
| w, l | 0.69, 2 | unit width class (0.35, 0.69, 1.41, 2.85 or 5.73) and length (um), l at least 0.51 |
| head | 40 | fixed units between the bit-5 segment and a |
| sw_w, sw_l | 1.5, 0.5 | unit switch width and length (um), sw_w at least 1.1 |
| rows | 3 | rows of the resistor bank |
| ring, margin, bus | 0.6, 0.8, 1.5 | tap ring width, its space to the devices, and channel track width (um) |

| Example | Form | Unit | Switch unit | Dummies | Size (um) | Area (um2) |
| --- | --- | --- | --- | --- | --- | --- |
| trim_string_small | nmos | 0.69 x 2 | W = 1.5, L = 0.5 | 8 | 59.33 x 47.56 | 2821.7 |
| trim_string_large | pmos | 1.41 x 8 | W = 3, L = 0.5 | 8 | 72.62 x 60.84 | 4418.2 |

Both examples hold 103 string units in three rows of 35 slots. The ports are a, b, t0 to t5, vddio and vss, in that order. a is labelled on metal1 at the last unit, b on its metal2 track, t0 to t5 on metal3 below the switch row, and the rails on their tap rings. Both cells are extracted with wiring resistance (`parasitics = "rc"` in signoff/primitives.toml), because the joints of the small example's bits 1 to 4 lie 15 to 35 um from their switches. A hand solution of the extracted netlist (not kept) put 8 to 19 ohm of that routing in series with those bits, which does not scale with the bit.

### Testbench

The testbench (benches/trim/) places each example twice, once for each test current. The code is decoded from a swept source by six behavioural sources at vdd, as trim[5:0] enters the guard, and six level shifters in the testbench (an inverter of nfet_01v8 and pfet_01v8 on vdd, and a cross-coupled pair of pfet_g5v0d10v5 W = 1 over nfet_g5v0d10v5 W = 4, L = 0.5 on vddio) bring it to vddio. One DC sweep visits the 64 codes. The small example takes its test current into a with b at vss, and the large one gives it up from a with b at vddio. The currents are 1 uA, and the current that puts about 0.9 V across the code-63 string at tt (6 uA for the small example, 4 uA for the large one). A step at 1 uA is about 1.5 mV on a node near vddio, finer than ngspice's default tolerance of 1e-3 of a node voltage, so the deck sets reltol to 1e-6.

| Figure | Definition |
| --- | --- |
| trim.dnl_lsb | the largest of abs(step / abs(LSB) - 1) over the 63 steps, where LSB = (R(63) - R(0)) / 63 |
| trim.span_pct | 100 (R(63) - R(0)) / R(32) |

Both are printed for every example at both currents, small before large and 1 uA first, so that the rows judge all four. A string that falls with the code reads about 2 LSB and a negative span, and a non-monotonic step reads more than 1 LSB. The names dnl_lsb_EXAMPLE_CURRENT, span_pct_EXAMPLE_CURRENT, r0_, r32_ and r63_EXAMPLE_kohm and lsb_EXAMPLE_ohm carry single cases. The deck stops with an error when the sweep does not hold 64 points from code 0 to code 63, when a string cannot be read, or when it does not change from code 0 to code 63.

### Figures

The figures are from the extracted netlists (resistance and capacitance), made by `make trim-plot` at commit c3fbdc1, which runs `signoff sim signoff/primitives.toml trim --corner CORNER` at each corner.

| Figure | Example | Current | tt | ss_cold_low | ff_hot_high |
| --- | --- | --- | --- | --- | --- |
| step error (LSB) | small | 1 uA | 0.012 | 0.011 | 0.013 |
| step error (LSB) | small | 6 uA | 0.079 | 0.094 | 0.077 |
| step error (LSB) | large | 1 uA | 0.058 | 0.064 | 0.056 |
| step error (LSB) | large | 4 uA | 0.157 | 0.200 | 0.138 |
| span (%) | small | 1 uA | 83.35 | 83.99 | 82.24 |
| span (%) | large | 1 uA | 82.73 | 83.23 | 82.04 |
| R(0), R(32), R(63) (kohm) | small | 1 uA | 63.21, 109.62, 154.57 | 68.52, 119.51, 168.89 | 58.44, 100.38, 140.99 |
| R(0), R(32), R(63) (kohm) | large | 1 uA | 90.70, 156.38, 220.07 | 99.05, 171.53, 241.80 | 83.18, 142.54, 200.12 |
| LSB (ohm) | small | 1 uA | 1450.2 | 1593.2 | 1310.3 |
| LSB (ohm) | large | 1 uA | 2053.6 | 2265.9 | 1856.2 |

The binding rows trim_dnl (at most 0.5 LSB) and trim_span (at least 60%) are met at the three corners, with a worst step error of 0.200 LSB and a least span of 82.03%. The step error grows with the test current. We attribute this to the switches of the higher bits, which sit higher on the string and see less gate drive, but that was not simulated separately. Around code 32 the small string reaches from 0.577 to 1.410 of R(32) at tt, which covers the 0.74 to 1.35 of nominal that the RC product spans across the corners.

![Resistance against code](plots/trim_codes.png)

The plot is drawn at 1 uA by `make trim-plot` at commit aee882e (benches/trim/plots.spice), whose runs printed the same figures as the table above.

### Hand calculation

One unit of the PDK's nominal combined model is a head of 345.83 ohm/sq over a width of w - 0.001 + 0.1558 um and one square, in series with a body of 325 ohm/sq over l + 0.247 by w - 0.001 um, whose tc1 of 0.514e-3 from 30 C lowers it by 0.15% at 27 C. That is 1467.6 ohm for the small unit and 2120.3 ohm for the large one. Code 63 holds resistors alone, 103 units, and code c holds 40 + c units and the switches of the shorted bits. The case trim-hand of tests/trim.test runs the testbench on the schematic at tt, and printed these values in the CI run at commit 73ba2f8:

| Code | Small, by hand (kohm) | Small, simulated (kohm) | Large, by hand (kohm) | Large, simulated (kohm) |
| --- | --- | --- | --- | --- |
| 0 | 58.71 | 61.67 | 84.81 | 89.64 |
| 32 | 105.67 | 107.13 | 152.66 | 155.04 |
| 63 | 151.17 | 151.17 | 218.39 | 218.40 |

The hand value leaves the switches out, so codes 0 and 32 lie above it by 63 and 31 bit-0 switches. The difference at code 0 gives a bit-0 switch of 47.0 ohm (32 NMOS fingers) and 76.6 ohm (32 PMOS fingers). The case fails beyond 0.5% at code 63, 3% at code 32 and 8% at code 0. The extracted strings hold 2.2% and 0.8% more at code 63 (154.57 and 220.07 kohm), which is 33 ohm and 16 ohm for each unit, the contact heads and joints between a unit's body and its metal1.

### Mismatch

The trim rows are judged at the corners without mismatch. We ran 300 samples on the schematic with `signoff sim signoff/primitives.toml trim --corner tt --samples 300 --schematic` at commit c3fbdc1 to see what the string does with mismatch. The step error is then set by the largest carry, where the 32-unit segment replaces the 31 units of bits 0 to 4 and 63 unit errors add up.

| Example | Current | Mean (LSB) | Sigma (LSB) | Greatest (LSB) | Samples over 0.5 LSB |
| --- | --- | --- | --- | --- | --- |
| small | 1 uA | 0.211 | 0.103 | 0.701 | 5 of 300 |
| small | 6 uA | 0.220 | 0.102 | 0.550 | 4 of 300 |
| large | 1 uA | 0.068 | 0.034 | 0.189 | 0 |
| large | 4 uA | 0.131 | 0.056 | 0.335 | 0 |

The model's mismatch is 2.06% / sqrt(w l) of the body and 6.3% / sqrt(w) of the head. For one unit this is 36 ohm (2.5%) in the small example and 16.5 ohm (0.78%) in the large one, and over 63 units, leaving the switches out, the step into code 32 varies by 0.20 LSB and 0.064 LSB (one sigma). This agrees with the greatest step errors above. The small unit is therefore too small for a string that must hold 0.5 LSB in every sample, and the guard's string should use units of the large example's size or larger.

## PNP bias array

The guard's reference takes its delta-VBE from two emitter groups of the PDK's vertical PNP (sky130_fd_pr__pnp_05v5), whose emitter sits in an n-well base and whose collector is the substrate. The device has only a fixed layout in the PDK. The generator places that cell through magic::gencell, which instances sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 (or _W0p68L0p68) from $PDK_ROOT, at the PDK's own array pitch (6.44 um or 3.72 um), where neighbouring collector rings meet. Unit A sits in the centre and every other unit belongs to group B, so both centroids lie at the centre of the array.

Magic's writeall would write the PDK's cell back into the PDK, so the generator marks it read-only as soon as it is loaded.

- Base. Every base ring is covered in metal1 with contacts on its local interconnect, and metal1 bridges join it on all four sides to its neighbours. At the edge of the array the bridges end on a metal1 frame drawn where the next base ring would be, so every unit has the same base wiring.
- Collector. The outer collector rings reach an outer p-tap ring through local interconnect under that frame. Inside the array the collector stays on the PDK's local interconnect.
- Emitters. Every emitter carries a via1 field. The B emitters of a row are strapped in metal2 to metal3 spines on both sides of the array, and in the centre row the strap stops short of A. A leaves on a metal3 column over the centre column, as long as the spines.

| Parameter | Default | Meaning |
| --- | --- | --- |
| device | W3p40L3p40 | PDK device, W3p40L3p40 or W0p68L0p68 |
| cols, rows | 3, 3 | units in each direction, both odd |
| bridge | 1 | width of the metal1 base bridges (um) |
| strap | 0.8 | width of the emitter straps and spines (um) |
| ring, margin | 0.6, 0.6 | p-tap ring width and its space to the spines (um) |

| Example | Arrangement | Device | Size (um) | Area (um2) |
| --- | --- | --- | --- | --- |
| pnp_bias_small | 1:8 in 3x3 | W3p40L3p40 | 26.72 x 26.72 | 714.0 |
| pnp_bias_large | 1:24 in 5x5 | W3p40L3p40 | 39.60 x 39.60 | 1568.2 |

The ports are ea (the emitter of A), eb (the emitters of B), b and vss, in that order. ea and eb are labelled on metal3 at the top of their column and left spine, b and vss on metal1 on the bottom side of the frame and the ring.

Both examples use W3p40L3p40. The small device has nf = 1.028 and ikf = 33 uA, and in a scratch run at tt (not kept) eight of them in parallel against one read a delta-VBE 5.4% above (kT/q) ln 8 at 1 uA and 19% above at 10 uA, outside the row. The generator keeps it. A 3x3 and a 5x3 array of it, drawn by the generator as committed at 65d6b60, passed signoff's drc and lvs through a throw-away configuration in a scratch run (not kept).

The wiring of the B units is not quite alike. The B units of the centre column sit under the ea column, and those beside A have a strap on one side only. The coupling from b to an emitter is about the same for each unit, 2.4 fF for A against 2.3 fF for each B unit in the small example. These and the table below are from the extraction of the sign-off run at commit 65d6b60, which extracts wiring capacitance alone (`parasitics = "c"`), because Magic's resistance extraction can fail on a cell with no MOS device.

| Coupling (fF) | b to ea | b to eb | b to vss | ea to eb | ea to vss | eb to vss | Total |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pnp_bias_small | 2.43 | 18.62 | 34.83 | 1.08 | 0.75 | 2.46 | 60.17 |
| pnp_bias_large | 2.81 | 53.86 | 78.48 | 2.06 | 1.38 | none | 138.6 |

Magic extracts no capacitance from eb to vss in the large example, though it finds 2.46 fF in the small one. A separate Magic extraction of the same GDS in a scratch run (not kept) gave the same result, and the cause was not found. At DC it does not matter.

### Testbench

The testbench (benches/pnp/) places each example twice, once for each test current, with base and collector at ground. Ideal current sources from vdd feed the unit emitter and the joined group emitter with the same current, 1 uA or 10 uA, so the unit runs at N times the current density of a group device. The cells have no supply of their own, and the test currents are what vdd feeds. The deck reads the circuit's own temperature through a behavioural source of `temper`, because signoff sets it with .temp at each corner, and it sets reltol to 1e-6, because the default tolerance of 1e-3 of a node near 0.7 V is about 1% of delta-VBE.

| Figure | Definition |
| --- | --- |
| pnp.dvbe_err_pct | 100 (dVBE / ((k T / q) ln N) - 1), where dVBE = v(ea) - v(eb) and T is the circuit's temperature |

The figure is printed for each example at both currents, small before large and 1 uA first, so that the row judges all four. dvbe_err_EXAMPLE_CURRENT_pct, dvbe_EXAMPLE_CURRENT_mv, vbe_EXAMPLE_CURRENT_mv, dvbe_ideal_EXAMPLE_mv and temp_c carry single cases. The deck stops with an error when an emitter lies outside 0.2 V to 1.2 V (an open group or a missing source), when dVBE is not positive (unit and group exchanged), or when the temperature cannot be read or lies outside -100 C to 200 C.

### Figures

The figures are from the extracted netlists, made by `signoff sim signoff/primitives.toml pnp --corner CORNER` at commit 65d6b60.

| Figure | Example | Current | tt | ss_cold_low | ff_hot_high |
| --- | --- | --- | --- | --- | --- |
| delta-VBE error (%) | small | 1 uA | 1.189 | 1.206 | 1.286 |
| delta-VBE error (%) | small | 10 uA | 2.028 | 1.856 | 2.419 |
| delta-VBE error (%) | large | 1 uA | 1.242 | 1.323 | 1.290 |
| delta-VBE error (%) | large | 10 uA | 1.743 | 1.615 | 2.052 |
| delta-VBE (mV) | small | 1 uA, 10 uA | 54.424, 54.876 | 42.282, 42.554 | 72.263, 73.071 |
| delta-VBE (mV) | large | 1 uA, 10 uA | 83.221, 83.633 | 64.696, 64.882 | 110.44, 111.28 |
| (kT/q) ln N (mV) | small, large | | 53.785, 82.200 | 41.779, 63.851 | 71.346, 109.04 |
| VBE of a unit (mV) | both | 1 uA, 10 uA | 679.57, 740.29 | 807.48, 854.57 | 478.39, 559.23 |

The binding row delta_vbe (within plus or minus 5%) is met at the three corners, with a greatest error of 2.419% (small example, 10 uA, ff_hot_high). Every error is positive. The case pnp-hand below shows where it comes from: the Early effect of the reverse-biased base (var), the recombination current of the group, and high injection in the unit at 10 uA. The same command with `--schematic` at commit 65d6b60 printed the same errors to the printed digits, because the extracted wiring holds capacitance only.

### Hand calculation

The case pnp-hand of tests/pnp.test solves the PDK's Gummel-Poon model of sky130_fd_pr__pnp_05v5_W3p40L3p40 by hand, in Tcl, at tt and 27 C against the model's nominal 30 C: is and ise with their temperature factors (eg 1.125 eV, xti 5, xtb 1.692), nf = 1.000882, bf = 18.43, ne = 1.64, ikf with nkf = 0.426, var = 4.3 V, re and rb. It runs the testbench on the schematic and compares each delta-VBE within 1 uV. The largest term it leaves out is the simulator's gmin of 1e-12 S across each junction, about 0.4 uV on the large group at 1 uA. In the CI run at commit 65d6b60 it printed:

| Case | By hand (mV) | Simulated (mV) | Error against (kT/q) ln N |
| --- | --- | --- | --- |
| small, 1 uA | 54.4238 | 54.4239 | +1.189% |
| small, 10 uA | 54.8756 | 54.8756 | +2.028% |
| large, 1 uA | 83.2208 | 83.2212 | +1.242% |
| large, 10 uA | 83.6329 | 83.6329 | +1.743% |

The case pnp-hand-temperature repeats the solve with the tt models at -40 C and 125 C, the temperatures of the two extreme corners, and holds the same 1 uV. Run by `tclsh tests/run.tcl` at commit 6536abe, it printed 42.2559 and 42.2560 mV (small, 1 uA, -40 C, by hand and simulated) and 111.3104 and 111.3110 mV (large, 10 uA, 125 C), the widest gap of its eight cases being 0.6 uV.

Against nf (kT/q) ln 8 of the small example, the terms that the test's comment lists add 0.38 and 0.46 mV (var), 0.17 and 0.07 mV (ise), 0.05 and 0.52 mV (ikf) and 0.01 and 0.09 mV (re and rb) at 1 uA and 10 uA.

### Mismatch

The row is judged without mismatch. We ran `signoff sim signoff/primitives.toml pnp --corner tt --samples 300` on the extracted netlists at commit 65d6b60 to see what it adds.

| Example | Current | Sigma of delta-VBE (mV) | Error, least to greatest (%) |
| --- | --- | --- | --- |
| small | 1 uA | 0.0755 | 0.780 to 1.678 |
| small | 10 uA | 0.0792 | 1.642 to 2.423 |
| large | 1 uA | 0.0642 | 0.953 to 1.532 |
| large | 10 uA | 0.0704 | 1.466 to 2.051 |

Every sample holds the row. The model varies is by 0.13 x 1.662% = 0.216% and bf by 0.45 x 5.537% = 2.49% for each device. With the emitter current forced, a change of bf moves the collector current by its share over bf + 1, so the unit and a group of N give

sigma = (kT/q) sqrt(1 + 1/N) sqrt(0.216%^2 + (2.49% / 19.4)^2)

which is 0.0689 mV for the small example and 0.0663 mV for the large one at 27 C. The 300 samples give 0.0755 and 0.0642 mV at 1 uA, 10% above and 3% below the estimate, with a standard error of about 4%.

## Sign-off

`signoff run signoff/primitives.toml` at commit 6983542 passed drc, lvs and pex for the first six examples (Magic and KLayout DRC, Magic extraction matched by netgen).

At commit f353b59 the same command passed drc, lvs and pex for all ten examples, and the spec check met the binding row mirror_ratio and the stretch row pair_offset. The spec check is open only on rows whose cells are not built yet (trim_dnl, trim_span, delta_vbe), and the stretch row detector_trip is missed as described above.

At commit c3fbdc1 the same command passed drc, lvs and pex for all fourteen examples (on a clean clone with an empty HOME, through `.ci/run`), and the spec check met the binding rows mirror_ratio, trim_dnl and trim_span and the stretch rows pair_offset and mim_matching. The spec check is open only on delta_vbe, whose cells are not built yet.

At commit 65d6b60 the same command passed drc, lvs and pex for all eighteen examples (on a clean clone with an empty HOME, through `.ci/run`), and the spec check met the binding rows mirror_ratio, trim_dnl, trim_span and delta_vbe and the stretch rows pair_offset and mim_matching. The last line was SIGNOFF PASS. The stretch row detector_trip is missed as described above and stands in signoff/pending, and stretch rows gate nothing.
