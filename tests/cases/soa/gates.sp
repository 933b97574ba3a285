thick-oxide gates only on both pads
xn dn padp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
xp dp padn vp vp sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
.end
