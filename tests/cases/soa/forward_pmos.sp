PMOS on one pad
xq padp 0 s nw sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
.end
