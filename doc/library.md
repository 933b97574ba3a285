# Primitive library

Every cell of the library is drawn by a Magic Tcl generator in lib/ from the PDK's device generators (magic::gencell) and its own wiring, rings and labels. The PDK devices are instanced from $PDK_ROOT at build time and nothing of the PDK is copied into the repository. `make layouts` draws each example in its own folder under build/mag/ and writes build/gds/CELL.gds, and `make netlists` netlists the xschem schematics in cells/. Ports are labelled on metal1 in the top cell of every example.

Three of the nine generators exist so far. The others are listed in signoff/pending.

The sizes below are the bounding boxes of build/gds/CELL.gds and the areas are signoff's CELL.area_um2, both from `make layouts` and `signoff run signoff/primitives.toml` at commit 6983542. Since then the generators have changed only in comments (commit 0ada357) and in code structure (commit 230df30), and an XOR of every layer of the six layouts built at those two commits found no differing shape.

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

## Sign-off

`signoff run signoff/primitives.toml` at commit 6983542 passed drc, lvs and pex for all six examples (Magic and KLayout DRC, Magic extraction matched by netgen). The spec check is open only on rows whose cells are not built yet.
