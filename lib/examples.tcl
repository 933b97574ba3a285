# EXAMPLE CELLS
set examples {
    ratioed_inverter_small {ratioed_inverter {nw 4 nl 0.5 nnf 2 pw 1 pl 1 pullup starved}}
    ratioed_inverter_large {ratioed_inverter {nw 5 nl 0.5 nnf 8 pw 0.42 pl 20 pullup long}}
}
