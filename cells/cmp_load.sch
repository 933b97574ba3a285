v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UNITS} -200 -160 0 0 0.3 0.3 {}
T {M1_0} -40 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1_0
L=1
W=8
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
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=x}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vddio}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=iref}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddio}
T {M2_0} 220 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 0 0 0 {name=M2_0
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=iref}
C {lab_pin.sym} 280 -30 0 1 {name=l6 lab=x}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=vcasc}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vddio}
T {M3_0} 480 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=M3_0
L=1
W=8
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
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=no}
C {lab_pin.sym} 540 -30 0 1 {name=l10 lab=vddio}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=iref}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vddio}
T {M4_0} 740 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 0 0 0 {name=M4_0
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=iout}
C {lab_pin.sym} 800 -30 0 1 {name=l14 lab=no}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=vcasc}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vddio}
T {M5_0} 1000 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=M5_0
L=1
W=8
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
C {lab_pin.sym} 1060 30 0 1 {name=l17 lab=vddio}
C {lab_pin.sym} 1060 -30 0 1 {name=l18 lab=vddio}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=vddio}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vddio}
T {M6_0} 1260 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=M6_0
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1320 30 0 1 {name=l21 lab=vddio}
C {lab_pin.sym} 1320 -30 0 1 {name=l22 lab=vddio}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=vddio}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vddio}
T {M1_1} 1520 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 0 0 0 {name=M1_1
L=1
W=8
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
C {lab_pin.sym} 1580 30 0 1 {name=l25 lab=x}
C {lab_pin.sym} 1580 -30 0 1 {name=l26 lab=vddio}
C {lab_pin.sym} 1540 0 0 0 {name=l27 lab=iref}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=vddio}
T {M2_1} 1780 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 0 0 0 {name=M2_1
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1840 30 0 1 {name=l29 lab=iref}
C {lab_pin.sym} 1840 -30 0 1 {name=l30 lab=x}
C {lab_pin.sym} 1800 0 0 0 {name=l31 lab=vcasc}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=vddio}
T {M3_1} 2040 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 0 0 0 {name=M3_1
L=1
W=8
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
C {lab_pin.sym} 2100 30 0 1 {name=l33 lab=no}
C {lab_pin.sym} 2100 -30 0 1 {name=l34 lab=vddio}
C {lab_pin.sym} 2060 0 0 0 {name=l35 lab=iref}
C {lab_pin.sym} 2100 0 0 1 {name=l36 lab=vddio}
T {M4_1} 2300 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2340 0 0 0 {name=M4_1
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2360 30 0 1 {name=l37 lab=iout}
C {lab_pin.sym} 2360 -30 0 1 {name=l38 lab=no}
C {lab_pin.sym} 2320 0 0 0 {name=l39 lab=vcasc}
C {lab_pin.sym} 2360 0 0 1 {name=l40 lab=vddio}
T {M5_1} 2560 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 0 0 0 {name=M5_1
L=1
W=8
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
C {lab_pin.sym} 2620 30 0 1 {name=l41 lab=vddio}
C {lab_pin.sym} 2620 -30 0 1 {name=l42 lab=vddio}
C {lab_pin.sym} 2580 0 0 0 {name=l43 lab=vddio}
C {lab_pin.sym} 2620 0 0 1 {name=l44 lab=vddio}
T {M6_1} 2820 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2860 0 0 0 {name=M6_1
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2880 30 0 1 {name=l45 lab=vddio}
C {lab_pin.sym} 2880 -30 0 1 {name=l46 lab=vddio}
C {lab_pin.sym} 2840 0 0 0 {name=l47 lab=vddio}
C {lab_pin.sym} 2880 0 0 1 {name=l48 lab=vddio}
C {iopin.sym} -600 0 0 0 {name=p1 lab=iref}
C {ipin.sym} -600 20 0 0 {name=p2 lab=vcasc}
C {iopin.sym} -600 40 0 0 {name=p3 lab=iout}
C {iopin.sym} -600 60 0 0 {name=p4 lab=vddio}
