v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1[3:0]
model=cap_mim_m3_1
W=8
L=8
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=C2[3:0]
model=cap_mim_m3_1
W=8
L=8
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=C3[3:0]
model=cap_mim_m3_1
W=8
L=8
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C4[3:0]
model=cap_mim_m3_1
W=8
L=8
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=C5[19:0]
model=cap_mim_m3_1
W=8
L=8
MF=1
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ca}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bot}
C {lab_pin.sym} 160 -30 0 0 {name=l3 lab=cb}
C {lab_pin.sym} 160 30 0 0 {name=l4 lab=bot}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=cc}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=bot}
C {lab_pin.sym} 480 -30 0 0 {name=l7 lab=cd}
C {lab_pin.sym} 480 30 0 0 {name=l8 lab=bot}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=bot}
C {lab_pin.sym} 640 30 0 0 {name=l10 lab=bot}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=ca}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=cb}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=cc}
C {iopin.sym} -200 -40 0 0 {name=p4 lab=cd}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=bot}
