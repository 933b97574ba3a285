v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MD1
L=3
W=6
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 0 0 0 {name=MA1
L=3
W=6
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 0 0 0 {name=MB1
L=3
W=6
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 0 0 0 {name=MB2
L=3
W=6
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 0 0 0 {name=MA2
L=3
W=6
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=MD2
L=3
W=6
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 140 0 0 {name=MD3
L=3
W=6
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 140 0 0 {name=MB3
L=3
W=6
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 140 0 0 {name=MA3
L=3
W=6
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 140 0 0 {name=MA4
L=3
W=6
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 140 0 0 {name=MB4
L=3
W=6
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 140 0 0 {name=MD4
L=3
W=6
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
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=s}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=s}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=s}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=s}
C {lab_pin.sym} 160 30 0 0 {name=l5 lab=da}
C {lab_pin.sym} 120 0 0 0 {name=l6 lab=ga}
C {lab_pin.sym} 160 -30 0 0 {name=l7 lab=s}
C {lab_pin.sym} 160 0 0 0 {name=l8 lab=s}
C {lab_pin.sym} 300 30 0 0 {name=l9 lab=db}
C {lab_pin.sym} 260 0 0 0 {name=l10 lab=gb}
C {lab_pin.sym} 300 -30 0 0 {name=l11 lab=s}
C {lab_pin.sym} 300 0 0 0 {name=l12 lab=s}
C {lab_pin.sym} 440 30 0 0 {name=l13 lab=db}
C {lab_pin.sym} 400 0 0 0 {name=l14 lab=gb}
C {lab_pin.sym} 440 -30 0 0 {name=l15 lab=s}
C {lab_pin.sym} 440 0 0 0 {name=l16 lab=s}
C {lab_pin.sym} 580 30 0 0 {name=l17 lab=da}
C {lab_pin.sym} 540 0 0 0 {name=l18 lab=ga}
C {lab_pin.sym} 580 -30 0 0 {name=l19 lab=s}
C {lab_pin.sym} 580 0 0 0 {name=l20 lab=s}
C {lab_pin.sym} 720 30 0 0 {name=l21 lab=s}
C {lab_pin.sym} 680 0 0 0 {name=l22 lab=s}
C {lab_pin.sym} 720 -30 0 0 {name=l23 lab=s}
C {lab_pin.sym} 720 0 0 0 {name=l24 lab=s}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=s}
C {lab_pin.sym} -20 140 0 0 {name=l26 lab=s}
C {lab_pin.sym} 20 110 0 0 {name=l27 lab=s}
C {lab_pin.sym} 20 140 0 0 {name=l28 lab=s}
C {lab_pin.sym} 160 170 0 0 {name=l29 lab=db}
C {lab_pin.sym} 120 140 0 0 {name=l30 lab=gb}
C {lab_pin.sym} 160 110 0 0 {name=l31 lab=s}
C {lab_pin.sym} 160 140 0 0 {name=l32 lab=s}
C {lab_pin.sym} 300 170 0 0 {name=l33 lab=da}
C {lab_pin.sym} 260 140 0 0 {name=l34 lab=ga}
C {lab_pin.sym} 300 110 0 0 {name=l35 lab=s}
C {lab_pin.sym} 300 140 0 0 {name=l36 lab=s}
C {lab_pin.sym} 440 170 0 0 {name=l37 lab=da}
C {lab_pin.sym} 400 140 0 0 {name=l38 lab=ga}
C {lab_pin.sym} 440 110 0 0 {name=l39 lab=s}
C {lab_pin.sym} 440 140 0 0 {name=l40 lab=s}
C {lab_pin.sym} 580 170 0 0 {name=l41 lab=db}
C {lab_pin.sym} 540 140 0 0 {name=l42 lab=gb}
C {lab_pin.sym} 580 110 0 0 {name=l43 lab=s}
C {lab_pin.sym} 580 140 0 0 {name=l44 lab=s}
C {lab_pin.sym} 720 170 0 0 {name=l45 lab=s}
C {lab_pin.sym} 680 140 0 0 {name=l46 lab=s}
C {lab_pin.sym} 720 110 0 0 {name=l47 lab=s}
C {lab_pin.sym} 720 140 0 0 {name=l48 lab=s}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=ga}
C {ipin.sym} -200 -80 0 0 {name=p2 lab=gb}
C {opin.sym} -200 -60 0 0 {name=p3 lab=da}
C {opin.sym} -200 -40 0 0 {name=p4 lab=db}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=s}
