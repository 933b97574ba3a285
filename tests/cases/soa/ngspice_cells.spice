.subckt guard pad_p pad_n gate
xm1 pad_p gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
xm2 pad_n gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
