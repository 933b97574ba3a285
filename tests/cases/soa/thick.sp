thick-oxide devices on both pads
xn padp gn sn 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
xp padn gp sp bp sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
.end
