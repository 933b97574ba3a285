core devices on both pads
xn padp gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp padn gp vp vp sky130_fd_pr__pfet_01v8 w=1 l=0.15
.end
