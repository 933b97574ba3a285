v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CORE INVERTERS} -200 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=mp_in[5:0]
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
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l2 lab=trim_b[5:0]}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=trim[5:0]}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=mn_in[5:0]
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
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=trim_b[5:0]}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=trim[5:0]}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {CROSS-COUPLED PAIRS} 300 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -100 0 0 {name=mp_left[5:0]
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 -130 0 1 {name=l9 lab=vddio}
C {lab_pin.sym} 420 -70 0 1 {name=l10 lab=tio_b[5:0]}
C {lab_pin.sym} 380 -100 0 0 {name=l11 lab=tio[5:0]}
C {lab_pin.sym} 420 -100 0 1 {name=l12 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -100 0 0 {name=mp_right[5:0]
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 -130 0 1 {name=l13 lab=vddio}
C {lab_pin.sym} 620 -70 0 1 {name=l14 lab=tio[5:0]}
C {lab_pin.sym} 580 -100 0 0 {name=l15 lab=tio_b[5:0]}
C {lab_pin.sym} 620 -100 0 1 {name=l16 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=mn_left[5:0]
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=tio_b[5:0]}
C {lab_pin.sym} 420 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l19 lab=trim[5:0]}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=mn_right[5:0]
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=tio[5:0]}
C {lab_pin.sym} 620 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l23 lab=trim_b[5:0]}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=vss}
T {vdd_ok low holds tio low} 300 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=mn_force[5:0]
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
C {lab_pin.sym} 620 170 0 1 {name=l29 lab=tio[5:0]}
C {lab_pin.sym} 620 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l31 lab=vdd_ok_b}
C {lab_pin.sym} 620 200 0 1 {name=l32 lab=vss}
T {VDD_OK INVERTER} 900 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -100 0 0 {name=mp_ok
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
C {lab_pin.sym} 1020 -130 0 1 {name=l33 lab=vddio}
C {lab_pin.sym} 1020 -70 0 1 {name=l34 lab=vdd_ok_b}
C {lab_pin.sym} 980 -100 0 0 {name=l35 lab=vdd_ok}
C {lab_pin.sym} 1020 -100 0 1 {name=l36 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=mn_ok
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
C {lab_pin.sym} 1020 -30 0 1 {name=l37 lab=vdd_ok_b}
C {lab_pin.sym} 1020 30 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l39 lab=vdd_ok}
C {lab_pin.sym} 1020 0 0 1 {name=l40 lab=vss}
C {ipin.sym} -1000 -980 0 0 {name=p1 lab=trim[5:0]}
C {ipin.sym} -1000 -960 0 0 {name=p2 lab=vdd_ok}
C {opin.sym} -1000 -940 0 0 {name=p3 lab=tio[5:0]}
C {iopin.sym} -1000 -920 0 0 {name=p4 lab=vddio}
C {iopin.sym} -1000 -900 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1000 -880 0 0 {name=p6 lab=vss}
