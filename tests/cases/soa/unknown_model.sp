kit transistor with no limit in the table
xm1 padp g 0 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9
xm2 padn g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.end
