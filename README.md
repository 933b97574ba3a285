# Letkick

Letkick is an over-stress guard for a 3.3 V USB full-speed pad pair on SKY130. The pads sit behind a board common-mode choke, which kicks back at the single-ended edges of the end-of-packet. The guard recognises those two edges and injects or drains a shaped, current-limited charge into the pads for a few tens of nanoseconds, and is idle at every other time. It follows the circuit of "EOS Protection Circuit for USB2 Transceiver" (sections IV and V), rebuilt with SKY130 devices.

The guard is built from a library of Magic primitives. Each generator in lib/ is a Magic Tcl procedure that draws one parameterised cell from the PDK's device generators and its own wiring, rings and labels. Every generator has two example cells, each with an xschem schematic in cells/, a layout built from source, and a testbench.

| Generator | Examples | State |
| --- | --- | --- |
| ratioed_inverter | ratioed_inverter_small (bias-starved pull-up), ratioed_inverter_large (long pull-up) | built, DRC, LVS, PEX and bench |
| ptap_ring | ptap_ring_small, ptap_ring_large | built, DRC, LVS and PEX |
| nwell_ring | nwell_ring_small, nwell_ring_large | built, DRC, LVS and PEX |
| centroid_pair | centroid_pair_small (ABBA), centroid_pair_large (ABBA over BAAB) | built, DRC, LVS, PEX and mismatch bench |
| cascode_mirror | cascode_mirror_small (PMOS, 1:4), cascode_mirror_large (NMOS, 1:20 in two rows) | built, DRC, LVS, PEX and bench |
| mim_array | mim_array_small (two groups of four 5 um units), mim_array_large (four groups of four 8 um units) | built, DRC, LVS, PEX and mismatch bench |
| trim_string | trim_string_small (NMOS switches, 0.69 um units), trim_string_large (PMOS switches, 1.41 um units) | built, DRC, LVS, PEX and bench |
| pnp_bias | pnp_bias_small (1:8 in 3x3), pnp_bias_large (1:24 in 5x5) | built, DRC, LVS, PEX and bench |
| dnwell_ring | dnwell_ring_small (around cascode_mirror_large), dnwell_ring_large (around trim_string_small) | built, DRC, LVS and PEX |

The system testbench (benches/system/) reproduces the choke's kick at the pads with no guard. It holds the far-end TX, the traces, the connector, the choke and the RX of the plan, and a slot at the pads that takes either nothing or a stand-in of the pad-facing leg devices held off. doc/bench.md has its disabled figures at the three CI corners.

The guard's top schematic (cells/guard.sch) holds the detector, upper detector, window, comparator and bias blocks, the trim code's level shifters and the RC replica so far, and signoff/guard.toml judges it against the locked guard specification on its schematic. The trim search that sets the code from the replica's slow port is benches/trimcal/search.control, which every testbench that needs a trimmed guard includes. doc/guard.md has its design and figures. signoff/pending lists every item still open.

## Use

    make           # draw every layout, netlist every schematic, print the library's and the testbench's figures at tt
    make test      # the project's own tests (one suite a CPU), then sign-off of the library and of the guard
    make extracted # extract the guard's drawn cells that the bias and trimcal testbenches take (make test does it)
    make bench     # the disabled testbench at the three CI corners, both rise times and three TX resistances
    make plots     # pad waveforms for doc/bench.md (needs rsvg-convert from Debian's librsvg2-bin)
    make trim-plot # resistance against code of both trim strings at the three corners, for doc/library.md (needs rsvg-convert)
    make pvt       # signoff/guard_pvt.toml at every corner of the PVT limits, outside CI (many CPU hours)

Everything is built into build/. Figures of the library and the run that made each are in doc/library.md, the testbench's in doc/bench.md, the guard's in doc/guard.md, and CI times in doc/ci.md.

## Tools

The PDK (sky130A, from $PDK_ROOT, default /opt/pdk) is read at build time and nothing of it is copied here. The flow needs Magic 8.3, xschem 3.4, ngspice 45, netgen 1.5, KLayout 0.30, tclsh 8.6 with tcltest, GNU make, and `signoff`.

`signoff` is the project's sign-off. It runs DRC, LVS, extraction and the testbenches on the extracted netlists at the corners of the locked specification (signoff/*.limits.toml). Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failure is on signoff/pending and is not a sign-off. The guard's run ends SIGNOFF OPEN until every block, testbench and the layout exist.
