pad nets split into resistor pieces
xdut padp padn vss bias guard_rc

.subckt guard_rc pad_p pad_n vss bias
r1 pad_p pad_p__1 10
r2 pad_n pad_n__1 10
r3 bias bias__1 10
xm1 pad_p__1 vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
xm2 pad_n__1 vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
xm3 bias__1 vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.ends
.end
