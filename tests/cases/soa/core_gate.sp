thick drain on padp, core gate on padn
xt padp 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
xc d padn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.end
