v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R0
L=8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 160 0 0 0 {name=R1[1:0]
L=8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 0 0 0 {name=R2[3:0]
L=8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 480 0 0 0 {name=R3[7:0]
L=8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 640 0 0 0 {name=R4[15:0]
L=8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 0 0 0 {name=R5[31:0]
L=8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 960 0 0 0 {name=RH[31:0]
L=8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1120 0 0 0 {name=RD[12:0]
L=8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MS0
L=0.5
W=3
nf=1
mult=32
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 300 0 0 {name=MS1
L=0.5
W=3
nf=1
mult=16
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 300 0 0 {name=MS2
L=0.5
W=3
nf=1
mult=8
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 300 0 0 {name=MS3
L=0.5
W=3
nf=1
mult=4
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 300 0 0 {name=MS4
L=0.5
W=3
nf=1
mult=2
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=MS5
L=0.5
W=3
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 500 0 0 {name=MP[5:0]
L=0.5
W=2
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 620 0 0 {name=MN[5:0]
L=0.5
W=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 160 -30 0 0 {name=l4 lab=n3,s1_[1:1]}
C {lab_pin.sym} 160 30 0 0 {name=l5 lab=s1_[1:1],n1}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=n7,s2_[3:1]}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=s2_[3:1],n3}
C {lab_pin.sym} 300 0 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 480 -30 0 0 {name=l10 lab=n15,s3_[7:1]}
C {lab_pin.sym} 480 30 0 0 {name=l11 lab=s3_[7:1],n7}
C {lab_pin.sym} 460 0 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 640 -30 0 0 {name=l13 lab=n31,s4_[15:1]}
C {lab_pin.sym} 640 30 0 0 {name=l14 lab=s4_[15:1],n15}
C {lab_pin.sym} 620 0 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 -30 0 0 {name=l16 lab=n63,s5_[31:1]}
C {lab_pin.sym} 800 30 0 0 {name=l17 lab=s5_[31:1],n31}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 960 -30 0 0 {name=l19 lab=a,h[31:1]}
C {lab_pin.sym} 960 30 0 0 {name=l20 lab=h[31:1],n63}
C {lab_pin.sym} 940 0 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1120 -30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1120 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 20 330 0 0 {name=l26 lab=b}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=g0}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 180 270 0 0 {name=l29 lab=n3}
C {lab_pin.sym} 180 330 0 0 {name=l30 lab=n1}
C {lab_pin.sym} 140 300 0 0 {name=l31 lab=g1}
C {lab_pin.sym} 180 300 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 340 270 0 0 {name=l33 lab=n7}
C {lab_pin.sym} 340 330 0 0 {name=l34 lab=n3}
C {lab_pin.sym} 300 300 0 0 {name=l35 lab=g2}
C {lab_pin.sym} 340 300 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 500 270 0 0 {name=l37 lab=n15}
C {lab_pin.sym} 500 330 0 0 {name=l38 lab=n7}
C {lab_pin.sym} 460 300 0 0 {name=l39 lab=g3}
C {lab_pin.sym} 500 300 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 660 270 0 0 {name=l41 lab=n31}
C {lab_pin.sym} 660 330 0 0 {name=l42 lab=n15}
C {lab_pin.sym} 620 300 0 0 {name=l43 lab=g4}
C {lab_pin.sym} 660 300 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 820 270 0 0 {name=l45 lab=n63}
C {lab_pin.sym} 820 330 0 0 {name=l46 lab=n31}
C {lab_pin.sym} 780 300 0 0 {name=l47 lab=g5}
C {lab_pin.sym} 820 300 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=vddio}
C {lab_pin.sym} 20 530 0 0 {name=l50 lab=g5,g4,g3,g2,g1,g0}
C {lab_pin.sym} -20 500 0 0 {name=l51 lab=t5,t4,t3,t2,t1,t0}
C {lab_pin.sym} 20 500 0 0 {name=l52 lab=vddio}
C {lab_pin.sym} 20 590 0 0 {name=l53 lab=g5,g4,g3,g2,g1,g0}
C {lab_pin.sym} 20 650 0 0 {name=l54 lab=vss}
C {lab_pin.sym} -20 620 0 0 {name=l55 lab=t5,t4,t3,t2,t1,t0}
C {lab_pin.sym} 20 620 0 0 {name=l56 lab=vss}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=b}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=t0}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=t1}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=t2}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=t3}
C {ipin.sym} -300 -80 0 0 {name=p7 lab=t4}
C {ipin.sym} -300 -60 0 0 {name=p8 lab=t5}
C {iopin.sym} -300 -40 0 0 {name=p9 lab=vddio}
C {iopin.sym} -300 -20 0 0 {name=p10 lab=vss}
