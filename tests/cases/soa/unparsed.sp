element letter that ngspice decks here never use
xm1 padp g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 padn g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
z1 padp g 0 mesmod
.end
