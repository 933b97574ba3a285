two devices on one pad
xa padp 0 ba ba sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
xb padp 0 bb bb sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.end
