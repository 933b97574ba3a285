v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UNITS} -200 -160 0 0 0.3 0.3 {}
T {MD0} -40 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MD0
L=0.5
W=4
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
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=s}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=s}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=s}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=s}
T {MA0} 220 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 0 0 0 {name=MA0
L=0.5
W=4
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
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=da}
C {lab_pin.sym} 280 -30 0 1 {name=l6 lab=s}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=ga}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=s}
T {MA1} 480 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MA1
L=0.5
W=4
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
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=da}
C {lab_pin.sym} 540 -30 0 1 {name=l10 lab=s}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=ga}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=s}
T {MA2} 740 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 0 0 0 {name=MA2
L=0.5
W=4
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
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=da}
C {lab_pin.sym} 800 -30 0 1 {name=l14 lab=s}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=ga}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=s}
T {MA3} 1000 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=MA3
L=0.5
W=4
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
C {lab_pin.sym} 1060 30 0 1 {name=l17 lab=da}
C {lab_pin.sym} 1060 -30 0 1 {name=l18 lab=s}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=ga}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=s}
T {MA4} 1260 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=MA4
L=0.5
W=4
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
C {lab_pin.sym} 1320 30 0 1 {name=l21 lab=da}
C {lab_pin.sym} 1320 -30 0 1 {name=l22 lab=s}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=ga}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=s}
T {MA5} 1520 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 0 0 0 {name=MA5
L=0.5
W=4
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
C {lab_pin.sym} 1580 30 0 1 {name=l25 lab=da}
C {lab_pin.sym} 1580 -30 0 1 {name=l26 lab=s}
C {lab_pin.sym} 1540 0 0 0 {name=l27 lab=ga}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=s}
T {MA6} 1780 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 0 0 0 {name=MA6
L=0.5
W=4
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
C {lab_pin.sym} 1840 30 0 1 {name=l29 lab=da}
C {lab_pin.sym} 1840 -30 0 1 {name=l30 lab=s}
C {lab_pin.sym} 1800 0 0 0 {name=l31 lab=ga}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=s}
T {MA7} 2040 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 0 0 0 {name=MA7
L=0.5
W=4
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
C {lab_pin.sym} 2100 30 0 1 {name=l33 lab=da}
C {lab_pin.sym} 2100 -30 0 1 {name=l34 lab=s}
C {lab_pin.sym} 2060 0 0 0 {name=l35 lab=ga}
C {lab_pin.sym} 2100 0 0 1 {name=l36 lab=s}
T {MB0} 2300 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2340 0 0 0 {name=MB0
L=0.5
W=4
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
C {lab_pin.sym} 2360 30 0 1 {name=l37 lab=db}
C {lab_pin.sym} 2360 -30 0 1 {name=l38 lab=s}
C {lab_pin.sym} 2320 0 0 0 {name=l39 lab=gb}
C {lab_pin.sym} 2360 0 0 1 {name=l40 lab=s}
T {MB1} 2560 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 0 0 0 {name=MB1
L=0.5
W=4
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
C {lab_pin.sym} 2620 30 0 1 {name=l41 lab=db}
C {lab_pin.sym} 2620 -30 0 1 {name=l42 lab=s}
C {lab_pin.sym} 2580 0 0 0 {name=l43 lab=gb}
C {lab_pin.sym} 2620 0 0 1 {name=l44 lab=s}
T {MB2} 2820 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2860 0 0 0 {name=MB2
L=0.5
W=4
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
C {lab_pin.sym} 2880 30 0 1 {name=l45 lab=db}
C {lab_pin.sym} 2880 -30 0 1 {name=l46 lab=s}
C {lab_pin.sym} 2840 0 0 0 {name=l47 lab=gb}
C {lab_pin.sym} 2880 0 0 1 {name=l48 lab=s}
T {MB3} 3080 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3120 0 0 0 {name=MB3
L=0.5
W=4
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
C {lab_pin.sym} 3140 30 0 1 {name=l49 lab=db}
C {lab_pin.sym} 3140 -30 0 1 {name=l50 lab=s}
C {lab_pin.sym} 3100 0 0 0 {name=l51 lab=gb}
C {lab_pin.sym} 3140 0 0 1 {name=l52 lab=s}
T {MD1} 3340 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3380 0 0 0 {name=MD1
L=0.5
W=4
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
C {lab_pin.sym} 3400 30 0 1 {name=l53 lab=s}
C {lab_pin.sym} 3400 -30 0 1 {name=l54 lab=s}
C {lab_pin.sym} 3360 0 0 0 {name=l55 lab=s}
C {lab_pin.sym} 3400 0 0 1 {name=l56 lab=s}
C {ipin.sym} -600 0 0 0 {name=p1 lab=ga}
C {ipin.sym} -600 20 0 0 {name=p2 lab=gb}
C {opin.sym} -600 40 0 0 {name=p3 lab=da}
C {opin.sym} -600 60 0 0 {name=p4 lab=db}
C {iopin.sym} -600 80 0 0 {name=p5 lab=s}
