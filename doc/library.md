# Primitive library

Every cell of the library is drawn by a Magic Tcl generator in lib/ from the PDK's device generators (magic::gencell) and its own wiring, rings and labels. The PDK devices are instanced from $PDK_ROOT at build time and nothing of the PDK is copied into the repository. `make layouts` draws each example in its own folder under build/mag/ and writes build/gds/CELL.gds, and `make netlists` netlists the xschem schematics in cells/. Ports are labelled on metal (metal1, or metal2 where a strap carries the net) in the top cell of every example.

Five of the nine generators exist so far. The others are listed in signoff/pending.

The sizes below are the bounding boxes of build/gds/CELL.gds and the areas are signoff's CELL.area_um2. For the ratioed inverter and the rings they are from `make layouts` and `signoff run signoff/primitives.toml` at commit 6983542, and for the centroid pair and the cascode mirror from the run in the sign-off section. Since commit 6983542 the generators have changed only in comments (commit 0ada357) and in code structure (commit 230df30), and an XOR of every layer of the six layouts built at those two commits found no differing shape. That XOR was not repeated for later commits.

## Ratioed inverter

The detector of the guard is a ratioed inverter on vddio whose input NMOS faces the pad. Both devices are g5v0d10v5. The input NMOS sits in its p-tap guard ring with its gate contacts on the bottom side, and the pull-up PMOS sits above it in its n-tap ring with its gate contacts on the top side. Sources are strapped in metal2 to the rings, and the drains meet on a metal1 bar between the two rings.

| Parameter | Default | Meaning |
| --- | --- | --- |
| nw, nl, nnf | 4, 0.5, 2 | input NMOS finger width, length (um) and fingers |
| pw, pl | 1, 1 | pull-up PMOS width and length (um), one finger |
| pullup | starved | `starved`: the PMOS gate is the bias input vbp; `long`: the PMOS gate is tied to vss |

The long pull-up is the form the plan started from. It gives 1.5 uA into the detector node, which is far too slow for the scenario-1 undershoot (design review, finding 2). The starved form takes its gate from a mirror, so the NMOS ratio against the bias sets the trip and the bias current sets the speed.

| Example | Input NMOS | Pull-up | Ports | Size (um) | Area (um2) |
| --- | --- | --- | --- | --- | --- |
| ratioed_inverter_small | W = 8 (2 x 4), L = 0.5 | W = 1, L = 1, gate on vbp | in, vbp, out, vddio, vss | 3.58 x 13.89 | 49.7 |
| ratioed_inverter_large | W = 40 (8 x 5), L = 0.5 | W = 0.42, L = 20, gate on vss | in, out, vddio, vss | 23.54 x 13.81 | 325.1 |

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

## Sign-off

`signoff run signoff/primitives.toml` at commit 6983542 passed drc, lvs and pex for the first six examples (Magic and KLayout DRC, Magic extraction matched by netgen).

At commit f353b59 the same command passed drc, lvs and pex for all ten examples, and the spec check met the binding row mirror_ratio and the stretch row pair_offset. The spec check is open only on rows whose cells are not built yet (trim_dnl, trim_span, delta_vbe), and the stretch row detector_trip is missed as described above.
