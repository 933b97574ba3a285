two core devices, one on each pad
xa padp ga 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xb padn gb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.end
