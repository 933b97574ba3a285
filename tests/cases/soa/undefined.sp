instance of a subcircuit defined nowhere
xdut padp padn guard_missing
xm1 padp 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 padn 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.end
