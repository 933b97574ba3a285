padn reaches no MOS terminal, only the RX load
xm1 padp g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
rrx padn 0 15k
crx padn 0 10p
.end
