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
}
