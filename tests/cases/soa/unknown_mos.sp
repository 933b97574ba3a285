M element with a model of its own
.model nch nmos level=1
m1 padp g 0 0 nch w=1u l=1u
xm2 padn g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.end
