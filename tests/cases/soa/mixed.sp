junction on padp, gate only on padn
xd padp g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
xg d padn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.end
