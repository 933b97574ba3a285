one device across both pads
xc padp 0 padn 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.end
