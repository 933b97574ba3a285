.subckt guard pad_p pad_n vss
xleg pad_p vss leg
xm1 pad_n vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.ends

.subckt leg top bottom
xm1 top bottom mid bottom sky130_fd_pr__nfet_01v8 w=1 l=0.15
r1 mid bottom 1k
.ends
