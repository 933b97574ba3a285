# EXAMPLE CELLS
# The ring examples wrap the detector examples as a pad-facing device is
# placed: a p-tap ring round the detector, an n-well collector ring round that.
set examples {
    ratioed_inverter_small {ratioed_inverter {nw 4 nl 0.5 nnf 2 pw 1 pl 1 pullup starved}}
    ratioed_inverter_large {ratioed_inverter {nw 5 nl 0.5 nnf 8 pw 0.42 pl 20 pullup long}}
    ptap_ring_small {ptap_ring {enclose ratioed_inverter_small ring 0.6 port vss}}
    ptap_ring_large {ptap_ring {enclose ratioed_inverter_large ring 1 port vss}}
    nwell_ring_small {nwell_ring {enclose ptap_ring_small ring 0.6 port vddio}}
    nwell_ring_large {nwell_ring {enclose ptap_ring_large ring 1 port vddio}}
    centroid_pair_small {centroid_pair {w 6 l 3 nf 1 units_a 2 units_b 2 rows 1}}
    centroid_pair_large {centroid_pair {w 6 l 3 nf 1 units_a 4 units_b 4 rows 2}}
    cascode_mirror_small {cascode_mirror {form pmos ratio 4 ref_units 1 rows 1 w 2 l 2 nf 1 cw 2 cl 4}}
    cascode_mirror_large {cascode_mirror {form nmos ratio 20 ref_units 2 rows 2 w 4 l 1 nf 1}}
    mim_array_small {mim_array {unit 5 cols 4 rows 2 groups 2}}
    mim_array_large {mim_array {unit 8 cols 4 rows 4 groups 4}}
    trim_string_small {trim_string {form nmos w 0.69 l 2 head 40 sw_w 1.5 sw_l 0.5 rows 3}}
    trim_string_large {trim_string {form pmos w 1.41 l 8 head 40 sw_w 3 sw_l 0.5 rows 3}}
    pnp_bias_small {pnp_bias {device W3p40L3p40 cols 3 rows 3}}
    pnp_bias_large {pnp_bias {device W3p40L3p40 cols 5 rows 5}}
    dnwell_ring_small {dnwell_ring {enclose cascode_mirror_large port vddio}}
    dnwell_ring_large {dnwell_ring {enclose trim_string_small port vddio}}
}

# GUARD CELLS
# Cells of the guard itself, not examples of the library: the two cascoded
# detectors of the detector block (cells/det.sch), the comparator's pair and
# load, the bias block's sink and strings, and the time-base string of the
# RC replica. Their sizes are those of their schematics in cells/, with the
# width of each finger given here.
# The generator cannot split one output column evenly round one reference
# column, so bias_sink draws each W = 4 device of its schematic as two units
# of W = 2, which LVS merges. A string of 95 units 1.41 um wide leaves no
# room in three rows for the risers of bit 5, so bias_r1 and rc_string take
# four.
set guard_cells {
    ratioed_det_p {ratioed_inverter {nw 4 nl 0.5 nnf 1 pw 1 pl 0.5 pnf 2 pullup starved cascode 1 cw 1 cl 0.5}}
    ratioed_det_n {ratioed_inverter {nw 4 nl 0.5 nnf 2 pw 1 pl 0.5 pnf 2 pullup starved cascode 1 cw 1 cl 0.5}}
    cmp_pair {centroid_pair {w 4 l 0.5 nf 1 units_a 8 units_b 4 rows 1}}
    cmp_load {cascode_mirror {form pmos ratio 1 ref_units 2 rows 1 w 8 l 1 nf 1 cw 3 cl 0.5}}
    bias_sink {cascode_mirror {form nmos ratio 1 ref_units 2 rows 1 w 2 l 4 nf 1 cw 2 cl 2}}
    bias_r1 {trim_string {form nmos w 1.41 l 3.5 head 32 sw_w 6 sw_l 0.5 rows 4}}
    bias_r2 {trim_string {form nmos w 0.69 l 13 head 32 sw_w 1.5 sw_l 0.5 rows 3}}
    rc_string {trim_string {form nmos w 1.41 l 8 head 32 sw_w 3 sw_l 0.5 rows 4}}
}
