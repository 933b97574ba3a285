kit resistor on padn beside thick drains
xt padp 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
xu padn 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
xr padn 0 0 sky130_fd_pr__res_high_po_0p35 l=3.5
.end
