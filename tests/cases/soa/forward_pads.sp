one device on each pad
xp padp 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
xn padn 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.end
