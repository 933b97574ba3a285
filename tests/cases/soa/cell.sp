standard cell read from the PDK, output on the pad
xinv a 0 0 vpwr vpwr padp sky130_fd_sc_hd__inv_1
.end
