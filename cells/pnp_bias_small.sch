v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=QA
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=ea}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=b}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 200 0 0 0 {name=QB[7:0]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 220 -30 2 0 {name=l4 lab=eb}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=b}
C {lab_pin.sym} 220 30 2 0 {name=l6 lab=vss}
C {iopin.sym} -300 100 0 0 {name=p7 lab=ea}
C {lab_pin.sym} -280 100 2 0 {name=l8 lab=ea}
C {iopin.sym} -300 120 0 0 {name=p9 lab=eb}
C {lab_pin.sym} -280 120 2 0 {name=l10 lab=eb}
C {iopin.sym} -300 140 0 0 {name=p11 lab=b}
C {lab_pin.sym} -280 140 2 0 {name=l12 lab=b}
C {iopin.sym} -300 160 0 0 {name=p13 lab=vss}
C {lab_pin.sym} -280 160 2 0 {name=l14 lab=vss}
