v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FIRE PATH} -200 -160 0 0 0.3 0.3 {}
T {fire0 = NOR3(dp, dn, enable_b)} -40 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=mp_fire0_enable_b
L=0.5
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
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=fire0_top}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vddio}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=enable_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 120 0 0 {name=mp_fire0_dp_a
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
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=fire0}
C {lab_pin.sym} 20 90 0 1 {name=l6 lab=fire0_a}
C {lab_pin.sym} -20 120 0 0 {name=l7 lab=dp}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 240 0 0 {name=mp_fire0_dn_a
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
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=fire0_a}
C {lab_pin.sym} 20 210 0 1 {name=l10 lab=fire0_top}
C {lab_pin.sym} -20 240 0 0 {name=l11 lab=dn}
C {lab_pin.sym} 20 240 0 1 {name=l12 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 360 0 0 {name=mp_fire0_dn_b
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
C {lab_pin.sym} 20 390 0 1 {name=l13 lab=fire0}
C {lab_pin.sym} 20 330 0 1 {name=l14 lab=fire0_b}
C {lab_pin.sym} -20 360 0 0 {name=l15 lab=dn}
C {lab_pin.sym} 20 360 0 1 {name=l16 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 480 0 0 {name=mp_fire0_dp_b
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
C {lab_pin.sym} 20 510 0 1 {name=l17 lab=fire0_b}
C {lab_pin.sym} 20 450 0 1 {name=l18 lab=fire0_top}
C {lab_pin.sym} -20 480 0 0 {name=l19 lab=dp}
C {lab_pin.sym} 20 480 0 1 {name=l20 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=mn_fire0_dp
L=0.5
W=0.42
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
C {lab_pin.sym} 20 570 0 1 {name=l21 lab=fire0}
C {lab_pin.sym} 20 630 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l23 lab=dp}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 720 0 0 {name=mn_fire0_dn
L=0.5
W=0.42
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
C {lab_pin.sym} 20 690 0 1 {name=l25 lab=fire0}
C {lab_pin.sym} 20 750 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -20 720 0 0 {name=l27 lab=dn}
C {lab_pin.sym} 20 720 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 840 0 0 {name=mn_fire0_enable_b
L=0.5
W=0.6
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
C {lab_pin.sym} 20 810 0 1 {name=l29 lab=fire0}
C {lab_pin.sym} 20 870 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -20 840 0 0 {name=l31 lab=enable_b}
C {lab_pin.sym} 20 840 0 1 {name=l32 lab=vss}
T {fire_b = INV(fire0)} 220 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=mn_fire_b
L=0.5
W=2.5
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
C {lab_pin.sym} 280 -30 0 1 {name=l33 lab=fire_b}
C {lab_pin.sym} 280 30 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l35 lab=fire0}
C {lab_pin.sym} 280 0 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 120 0 0 {name=mp_fire_b
L=0.5
W=0.6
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
C {lab_pin.sym} 280 150 0 1 {name=l37 lab=fire_b}
C {lab_pin.sym} 280 90 0 1 {name=l38 lab=vddio}
C {lab_pin.sym} 240 120 0 0 {name=l39 lab=fire0}
C {lab_pin.sym} 280 120 0 1 {name=l40 lab=vddio}
T {fire1 = INV(fire_b)} 480 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=mn_fire1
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
C {lab_pin.sym} 540 -30 0 1 {name=l41 lab=fire1}
C {lab_pin.sym} 540 30 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l43 lab=fire_b}
C {lab_pin.sym} 540 0 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 120 0 0 {name=mp_fire1
L=0.5
W=7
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
C {lab_pin.sym} 540 150 0 1 {name=l45 lab=fire1}
C {lab_pin.sym} 540 90 0 1 {name=l46 lab=vddio}
C {lab_pin.sym} 500 120 0 0 {name=l47 lab=fire_b}
C {lab_pin.sym} 540 120 0 1 {name=l48 lab=vddio}
T {DELAYED OR} -200 1100 0 0 0.3 0.3 {}
T {se0 = NOR2(dp, dn)} -40 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1260 0 0 {name=mp_se0_dp
L=0.5
W=0.84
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
C {lab_pin.sym} 20 1290 0 1 {name=l49 lab=se0}
C {lab_pin.sym} 20 1230 0 1 {name=l50 lab=se0_stack1}
C {lab_pin.sym} -20 1260 0 0 {name=l51 lab=dp}
C {lab_pin.sym} 20 1260 0 1 {name=l52 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1380 0 0 {name=mp_se0_dn
L=0.5
W=0.84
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
C {lab_pin.sym} 20 1410 0 1 {name=l53 lab=se0_stack1}
C {lab_pin.sym} 20 1350 0 1 {name=l54 lab=vddio}
C {lab_pin.sym} -20 1380 0 0 {name=l55 lab=dn}
C {lab_pin.sym} 20 1380 0 1 {name=l56 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1500 0 0 {name=mn_se0_dp
L=0.5
W=0.42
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
C {lab_pin.sym} 20 1470 0 1 {name=l57 lab=se0}
C {lab_pin.sym} 20 1530 0 1 {name=l58 lab=vss}
C {lab_pin.sym} -20 1500 0 0 {name=l59 lab=dp}
C {lab_pin.sym} 20 1500 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1620 0 0 {name=mn_se0_dn
L=0.5
W=0.42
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
C {lab_pin.sym} 20 1590 0 1 {name=l61 lab=se0}
C {lab_pin.sym} 20 1650 0 1 {name=l62 lab=vss}
C {lab_pin.sym} -20 1620 0 0 {name=l63 lab=dn}
C {lab_pin.sym} 20 1620 0 1 {name=l64 lab=vss}
T {delay1 = INV(se0)} 220 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1260 0 0 {name=mn_delay1
L=0.9
W=0.42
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
C {lab_pin.sym} 280 1230 0 1 {name=l65 lab=delay1}
C {lab_pin.sym} 280 1290 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 240 1260 0 0 {name=l67 lab=se0}
C {lab_pin.sym} 280 1260 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1380 0 0 {name=mp_delay1
L=0.9
W=0.84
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
C {lab_pin.sym} 280 1410 0 1 {name=l69 lab=delay1}
C {lab_pin.sym} 280 1350 0 1 {name=l70 lab=vddio}
C {lab_pin.sym} 240 1380 0 0 {name=l71 lab=se0}
C {lab_pin.sym} 280 1380 0 1 {name=l72 lab=vddio}
T {delay2 = INV(delay1)} 480 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1260 0 0 {name=mn_delay2
L=0.9
W=0.42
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
C {lab_pin.sym} 540 1230 0 1 {name=l73 lab=delay2}
C {lab_pin.sym} 540 1290 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 500 1260 0 0 {name=l75 lab=delay1}
C {lab_pin.sym} 540 1260 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1380 0 0 {name=mp_delay2
L=0.9
W=0.84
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
C {lab_pin.sym} 540 1410 0 1 {name=l77 lab=delay2}
C {lab_pin.sym} 540 1350 0 1 {name=l78 lab=vddio}
C {lab_pin.sym} 500 1380 0 0 {name=l79 lab=delay1}
C {lab_pin.sym} 540 1380 0 1 {name=l80 lab=vddio}
T {delay3 = INV(delay2)} 740 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1260 0 0 {name=mn_delay3
L=0.9
W=0.42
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
C {lab_pin.sym} 800 1230 0 1 {name=l81 lab=delay3}
C {lab_pin.sym} 800 1290 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 760 1260 0 0 {name=l83 lab=delay2}
C {lab_pin.sym} 800 1260 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1380 0 0 {name=mp_delay3
L=0.9
W=0.84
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
C {lab_pin.sym} 800 1410 0 1 {name=l85 lab=delay3}
C {lab_pin.sym} 800 1350 0 1 {name=l86 lab=vddio}
C {lab_pin.sym} 760 1380 0 0 {name=l87 lab=delay2}
C {lab_pin.sym} 800 1380 0 1 {name=l88 lab=vddio}
T {delay4 = INV(delay3)} 1000 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1260 0 0 {name=mn_delay4
L=0.9
W=0.42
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
C {lab_pin.sym} 1060 1230 0 1 {name=l89 lab=delay4}
C {lab_pin.sym} 1060 1290 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1020 1260 0 0 {name=l91 lab=delay3}
C {lab_pin.sym} 1060 1260 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 1380 0 0 {name=mp_delay4
L=0.9
W=0.84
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
C {lab_pin.sym} 1060 1410 0 1 {name=l93 lab=delay4}
C {lab_pin.sym} 1060 1350 0 1 {name=l94 lab=vddio}
C {lab_pin.sym} 1020 1380 0 0 {name=l95 lab=delay3}
C {lab_pin.sym} 1060 1380 0 1 {name=l96 lab=vddio}
T {or_late = INV(delay4)} 1260 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1260 0 0 {name=mn_or_late
L=0.9
W=0.42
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
C {lab_pin.sym} 1320 1230 0 1 {name=l97 lab=or_late}
C {lab_pin.sym} 1320 1290 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1280 1260 0 0 {name=l99 lab=delay4}
C {lab_pin.sym} 1320 1260 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1380 0 0 {name=mp_or_late
L=0.9
W=0.84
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
C {lab_pin.sym} 1320 1410 0 1 {name=l101 lab=or_late}
C {lab_pin.sym} 1320 1350 0 1 {name=l102 lab=vddio}
C {lab_pin.sym} 1280 1380 0 0 {name=l103 lab=delay4}
C {lab_pin.sym} 1320 1380 0 1 {name=l104 lab=vddio}
T {se0_late = INV(or_late)} 1520 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 1260 0 0 {name=mn_se0_late
L=0.5
W=0.42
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
C {lab_pin.sym} 1580 1230 0 1 {name=l105 lab=se0_late}
C {lab_pin.sym} 1580 1290 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1540 1260 0 0 {name=l107 lab=or_late}
C {lab_pin.sym} 1580 1260 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 1380 0 0 {name=mp_se0_late
L=0.5
W=0.42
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
C {lab_pin.sym} 1580 1410 0 1 {name=l109 lab=se0_late}
C {lab_pin.sym} 1580 1350 0 1 {name=l110 lab=vddio}
C {lab_pin.sym} 1540 1380 0 0 {name=l111 lab=or_late}
C {lab_pin.sym} 1580 1380 0 1 {name=l112 lab=vddio}
T {HOLD-OFF LATCH} -200 1880 0 0 0.3 0.3 {}
T {set_b = NAND2(se0, se0_late)} -40 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2040 0 0 {name=mp_set_b_se0
L=0.5
W=0.42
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
C {lab_pin.sym} 20 2070 0 1 {name=l113 lab=set_b}
C {lab_pin.sym} 20 2010 0 1 {name=l114 lab=vddio}
C {lab_pin.sym} -20 2040 0 0 {name=l115 lab=se0}
C {lab_pin.sym} 20 2040 0 1 {name=l116 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2160 0 0 {name=mp_set_b_se0_late
L=0.5
W=0.42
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
C {lab_pin.sym} 20 2190 0 1 {name=l117 lab=set_b}
C {lab_pin.sym} 20 2130 0 1 {name=l118 lab=vddio}
C {lab_pin.sym} -20 2160 0 0 {name=l119 lab=se0_late}
C {lab_pin.sym} 20 2160 0 1 {name=l120 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2280 0 0 {name=mn_set_b_se0
L=0.5
W=0.42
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
C {lab_pin.sym} 20 2250 0 1 {name=l121 lab=set_b}
C {lab_pin.sym} 20 2310 0 1 {name=l122 lab=set_b_stack1}
C {lab_pin.sym} -20 2280 0 0 {name=l123 lab=se0}
C {lab_pin.sym} 20 2280 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2400 0 0 {name=mn_set_b_se0_late
L=0.5
W=0.42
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
C {lab_pin.sym} 20 2370 0 1 {name=l125 lab=set_b_stack1}
C {lab_pin.sym} 20 2430 0 1 {name=l126 lab=vss}
C {lab_pin.sym} -20 2400 0 0 {name=l127 lab=se0_late}
C {lab_pin.sym} 20 2400 0 1 {name=l128 lab=vss}
T {hold = NAND2(set_b, hold_b)} 220 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 2040 0 0 {name=mp_hold_set_b
L=0.5
W=0.42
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
C {lab_pin.sym} 280 2070 0 1 {name=l129 lab=hold}
C {lab_pin.sym} 280 2010 0 1 {name=l130 lab=vddio}
C {lab_pin.sym} 240 2040 0 0 {name=l131 lab=set_b}
C {lab_pin.sym} 280 2040 0 1 {name=l132 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 2160 0 0 {name=mp_hold_hold_b
L=0.5
W=0.42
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
C {lab_pin.sym} 280 2190 0 1 {name=l133 lab=hold}
C {lab_pin.sym} 280 2130 0 1 {name=l134 lab=vddio}
C {lab_pin.sym} 240 2160 0 0 {name=l135 lab=hold_b}
C {lab_pin.sym} 280 2160 0 1 {name=l136 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 2280 0 0 {name=mn_hold_set_b
L=0.5
W=0.42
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
C {lab_pin.sym} 280 2250 0 1 {name=l137 lab=hold}
C {lab_pin.sym} 280 2310 0 1 {name=l138 lab=hold_stack1}
C {lab_pin.sym} 240 2280 0 0 {name=l139 lab=set_b}
C {lab_pin.sym} 280 2280 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 2400 0 0 {name=mn_hold_hold_b
L=0.5
W=0.42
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
C {lab_pin.sym} 280 2370 0 1 {name=l141 lab=hold_stack1}
C {lab_pin.sym} 280 2430 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 240 2400 0 0 {name=l143 lab=hold_b}
C {lab_pin.sym} 280 2400 0 1 {name=l144 lab=vss}
T {hold_b = NAND3(hold, pgood, j_none)} 480 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2040 0 0 {name=mp_hold_b_hold
L=0.5
W=0.42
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
C {lab_pin.sym} 540 2070 0 1 {name=l145 lab=hold_b}
C {lab_pin.sym} 540 2010 0 1 {name=l146 lab=vddio}
C {lab_pin.sym} 500 2040 0 0 {name=l147 lab=hold}
C {lab_pin.sym} 540 2040 0 1 {name=l148 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2160 0 0 {name=mp_hold_b_pgood
L=0.5
W=0.42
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
C {lab_pin.sym} 540 2190 0 1 {name=l149 lab=hold_b}
C {lab_pin.sym} 540 2130 0 1 {name=l150 lab=vddio}
C {lab_pin.sym} 500 2160 0 0 {name=l151 lab=pgood}
C {lab_pin.sym} 540 2160 0 1 {name=l152 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2280 0 0 {name=mp_hold_b_j_none
L=0.5
W=0.42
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
C {lab_pin.sym} 540 2310 0 1 {name=l153 lab=hold_b}
C {lab_pin.sym} 540 2250 0 1 {name=l154 lab=vddio}
C {lab_pin.sym} 500 2280 0 0 {name=l155 lab=j_none}
C {lab_pin.sym} 540 2280 0 1 {name=l156 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 2400 0 0 {name=mn_hold_b_hold
L=0.5
W=0.42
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
C {lab_pin.sym} 540 2370 0 1 {name=l157 lab=hold_b}
C {lab_pin.sym} 540 2430 0 1 {name=l158 lab=hold_b_stack1}
C {lab_pin.sym} 500 2400 0 0 {name=l159 lab=hold}
C {lab_pin.sym} 540 2400 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 2520 0 0 {name=mn_hold_b_pgood
L=0.5
W=0.42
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
C {lab_pin.sym} 540 2490 0 1 {name=l161 lab=hold_b_stack1}
C {lab_pin.sym} 540 2550 0 1 {name=l162 lab=hold_b_stack2}
C {lab_pin.sym} 500 2520 0 0 {name=l163 lab=pgood}
C {lab_pin.sym} 540 2520 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 2640 0 0 {name=mn_hold_b_j_none
L=0.5
W=0.42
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
C {lab_pin.sym} 540 2610 0 1 {name=l165 lab=hold_b_stack2}
C {lab_pin.sym} 540 2670 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 500 2640 0 0 {name=l167 lab=j_none}
C {lab_pin.sym} 540 2640 0 1 {name=l168 lab=vss}
T {RELEASE} -200 2900 0 0 0.3 0.3 {}
T {j_none = INV(release)} -40 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3060 0 0 {name=mn_j_none
L=0.5
W=0.42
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
C {lab_pin.sym} 20 3030 0 1 {name=l169 lab=j_none}
C {lab_pin.sym} 20 3090 0 1 {name=l170 lab=vss}
C {lab_pin.sym} -20 3060 0 0 {name=l171 lab=release}
C {lab_pin.sym} 20 3060 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3180 0 0 {name=mp_j_none
L=0.5
W=0.42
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
C {lab_pin.sym} 20 3210 0 1 {name=l173 lab=j_none}
C {lab_pin.sym} 20 3150 0 1 {name=l174 lab=vddio}
C {lab_pin.sym} -20 3180 0 0 {name=l175 lab=release}
C {lab_pin.sym} 20 3180 0 1 {name=l176 lab=vddio}
T {MEMORY OF A DRIVEN J OR K} -200 3440 0 0 0.3 0.3 {}
T {driven_b = INV(driven)} -40 3500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3600 0 0 {name=mn_driven_b
L=0.5
W=0.42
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
C {lab_pin.sym} 20 3570 0 1 {name=l177 lab=driven_b}
C {lab_pin.sym} 20 3630 0 1 {name=l178 lab=vss}
C {lab_pin.sym} -20 3600 0 0 {name=l179 lab=driven}
C {lab_pin.sym} 20 3600 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3720 0 0 {name=mp_driven_b
L=0.5
W=0.42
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
C {lab_pin.sym} 20 3750 0 1 {name=l181 lab=driven_b}
C {lab_pin.sym} 20 3690 0 1 {name=l182 lab=vddio}
C {lab_pin.sym} -20 3720 0 0 {name=l183 lab=driven}
C {lab_pin.sym} 20 3720 0 1 {name=l184 lab=vddio}
T {driven_buf = INV(driven_b)} 220 3500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 3600 0 0 {name=mn_driven_buf
L=0.5
W=0.42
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
C {lab_pin.sym} 280 3570 0 1 {name=l185 lab=driven_buf}
C {lab_pin.sym} 280 3630 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 240 3600 0 0 {name=l187 lab=driven_b}
C {lab_pin.sym} 280 3600 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 3720 0 0 {name=mp_driven_buf
L=0.5
W=0.42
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
C {lab_pin.sym} 280 3750 0 1 {name=l189 lab=driven_buf}
C {lab_pin.sym} 280 3690 0 1 {name=l190 lab=vddio}
C {lab_pin.sym} 240 3720 0 0 {name=l191 lab=driven_b}
C {lab_pin.sym} 280 3720 0 1 {name=l192 lab=vddio}
T {mem_wait = NAND2(driven_buf, pgood)} 480 3500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 3600 0 0 {name=mp_mem_wait_driven_buf
L=20
W=0.42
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
C {lab_pin.sym} 540 3630 0 1 {name=l193 lab=mem_wait}
C {lab_pin.sym} 540 3570 0 1 {name=l194 lab=vddio}
C {lab_pin.sym} 500 3600 0 0 {name=l195 lab=driven_buf}
C {lab_pin.sym} 540 3600 0 1 {name=l196 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 3720 0 0 {name=mp_mem_wait_pgood
L=0.5
W=0.42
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
C {lab_pin.sym} 540 3750 0 1 {name=l197 lab=mem_wait}
C {lab_pin.sym} 540 3690 0 1 {name=l198 lab=vddio}
C {lab_pin.sym} 500 3720 0 0 {name=l199 lab=pgood}
C {lab_pin.sym} 540 3720 0 1 {name=l200 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 3840 0 0 {name=mn_mem_wait_driven_buf
L=0.5
W=0.42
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
C {lab_pin.sym} 540 3810 0 1 {name=l201 lab=mem_wait}
C {lab_pin.sym} 540 3870 0 1 {name=l202 lab=mem_wait_stack1}
C {lab_pin.sym} 500 3840 0 0 {name=l203 lab=driven_buf}
C {lab_pin.sym} 540 3840 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 3960 0 0 {name=mn_mem_wait_pgood
L=0.5
W=0.42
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
C {lab_pin.sym} 540 3930 0 1 {name=l205 lab=mem_wait_stack1}
C {lab_pin.sym} 540 3990 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 500 3960 0 0 {name=l207 lab=pgood}
C {lab_pin.sym} 540 3960 0 1 {name=l208 lab=vss}
T {mem_wait cap} 740 3500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 3600 0 0 {name=mc_mem_wait
L=2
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
C {lab_pin.sym} 800 3630 0 1 {name=l209 lab=vddio}
C {lab_pin.sym} 800 3570 0 1 {name=l210 lab=vddio}
C {lab_pin.sym} 760 3600 0 0 {name=l211 lab=mem_wait}
C {lab_pin.sym} 800 3600 0 1 {name=l212 lab=vddio}
T {mem_raw = INV(mem_wait)} 1000 3500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 3600 0 0 {name=mn_mem_raw
L=0.5
W=0.42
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
C {lab_pin.sym} 1060 3570 0 1 {name=l213 lab=mem_raw}
C {lab_pin.sym} 1060 3630 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 1020 3600 0 0 {name=l215 lab=mem_wait}
C {lab_pin.sym} 1060 3600 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 3720 0 0 {name=mp_mem_raw
L=0.5
W=0.42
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
C {lab_pin.sym} 1060 3750 0 1 {name=l217 lab=mem_raw}
C {lab_pin.sym} 1060 3690 0 1 {name=l218 lab=vddio}
C {lab_pin.sym} 1020 3720 0 0 {name=l219 lab=mem_wait}
C {lab_pin.sym} 1060 3720 0 1 {name=l220 lab=vddio}
T {mem_b = INV(mem_raw)} 1260 3500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 3600 0 0 {name=mn_mem_b
L=0.5
W=0.42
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
C {lab_pin.sym} 1320 3570 0 1 {name=l221 lab=mem_b}
C {lab_pin.sym} 1320 3630 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 1280 3600 0 0 {name=l223 lab=mem_raw}
C {lab_pin.sym} 1320 3600 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 3720 0 0 {name=mp_mem_b
L=0.5
W=0.42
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
C {lab_pin.sym} 1320 3750 0 1 {name=l225 lab=mem_b}
C {lab_pin.sym} 1320 3690 0 1 {name=l226 lab=vddio}
C {lab_pin.sym} 1280 3720 0 0 {name=l227 lab=mem_raw}
C {lab_pin.sym} 1320 3720 0 1 {name=l228 lab=vddio}
T {memory = INV(mem_b)} 1520 3500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 3600 0 0 {name=mn_memory
L=0.5
W=0.42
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
C {lab_pin.sym} 1580 3570 0 1 {name=l229 lab=memory}
C {lab_pin.sym} 1580 3630 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 1540 3600 0 0 {name=l231 lab=mem_b}
C {lab_pin.sym} 1580 3600 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 3720 0 0 {name=mp_memory
L=0.5
W=0.42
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
C {lab_pin.sym} 1580 3750 0 1 {name=l233 lab=memory}
C {lab_pin.sym} 1580 3690 0 1 {name=l234 lab=vddio}
C {lab_pin.sym} 1540 3720 0 0 {name=l235 lab=mem_b}
C {lab_pin.sym} 1580 3720 0 1 {name=l236 lab=vddio}
T {ENABLE} -200 4220 0 0 0.3 0.3 {}
T {enable_b = NAND4(or_late, memory, hold_b, pgood)} -40 4280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 4380 0 0 {name=mp_enable_b_or_late
L=0.5
W=1.5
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
C {lab_pin.sym} 20 4410 0 1 {name=l237 lab=enable_b}
C {lab_pin.sym} 20 4350 0 1 {name=l238 lab=vddio}
C {lab_pin.sym} -20 4380 0 0 {name=l239 lab=or_late}
C {lab_pin.sym} 20 4380 0 1 {name=l240 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 4500 0 0 {name=mp_enable_b_memory
L=0.5
W=0.42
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
C {lab_pin.sym} 20 4530 0 1 {name=l241 lab=enable_b}
C {lab_pin.sym} 20 4470 0 1 {name=l242 lab=vddio}
C {lab_pin.sym} -20 4500 0 0 {name=l243 lab=memory}
C {lab_pin.sym} 20 4500 0 1 {name=l244 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 4620 0 0 {name=mp_enable_b_hold_b
L=0.5
W=0.42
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
C {lab_pin.sym} 20 4650 0 1 {name=l245 lab=enable_b}
C {lab_pin.sym} 20 4590 0 1 {name=l246 lab=vddio}
C {lab_pin.sym} -20 4620 0 0 {name=l247 lab=hold_b}
C {lab_pin.sym} 20 4620 0 1 {name=l248 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 4740 0 0 {name=mp_enable_b_pgood
L=0.5
W=0.42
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
C {lab_pin.sym} 20 4770 0 1 {name=l249 lab=enable_b}
C {lab_pin.sym} 20 4710 0 1 {name=l250 lab=vddio}
C {lab_pin.sym} -20 4740 0 0 {name=l251 lab=pgood}
C {lab_pin.sym} 20 4740 0 1 {name=l252 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 4860 0 0 {name=mn_enable_b_or_late
L=0.5
W=0.42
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
C {lab_pin.sym} 20 4830 0 1 {name=l253 lab=enable_b}
C {lab_pin.sym} 20 4890 0 1 {name=l254 lab=enable_b_stack1}
C {lab_pin.sym} -20 4860 0 0 {name=l255 lab=or_late}
C {lab_pin.sym} 20 4860 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 4980 0 0 {name=mn_enable_b_memory
L=0.5
W=0.42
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
C {lab_pin.sym} 20 4950 0 1 {name=l257 lab=enable_b_stack1}
C {lab_pin.sym} 20 5010 0 1 {name=l258 lab=enable_b_stack2}
C {lab_pin.sym} -20 4980 0 0 {name=l259 lab=memory}
C {lab_pin.sym} 20 4980 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 5100 0 0 {name=mn_enable_b_hold_b
L=0.5
W=0.42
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
C {lab_pin.sym} 20 5070 0 1 {name=l261 lab=enable_b_stack2}
C {lab_pin.sym} 20 5130 0 1 {name=l262 lab=enable_b_stack3}
C {lab_pin.sym} -20 5100 0 0 {name=l263 lab=hold_b}
C {lab_pin.sym} 20 5100 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 5220 0 0 {name=mn_enable_b_pgood
L=0.5
W=0.42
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
C {lab_pin.sym} 20 5190 0 1 {name=l265 lab=enable_b_stack3}
C {lab_pin.sym} 20 5250 0 1 {name=l266 lab=vss}
C {lab_pin.sym} -20 5220 0 0 {name=l267 lab=pgood}
C {lab_pin.sym} 20 5220 0 1 {name=l268 lab=vss}
T {The fire0 pull-up is split into two stacks with dp and dn swapped, so J to SE0 and K to SE0 see the same delay.} -200 -400 0 0 0.3 0.3 {}
T {mem_wait is a slow node, discharged or charged through one long device into a MOS capacitor and squared by inverters.} -200 -360 0 0 0.3 0.3 {}
T {The hold-off clears when the padp upper detector sees padp above its trip (release), not on a detector J, because a kick inside SE0 can lift dp but never reaches the upper trip.} -200 -320 0 0 0.3 0.3 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=dp}
C {ipin.sym} -600 20 0 0 {name=p2 lab=dn}
C {ipin.sym} -600 40 0 0 {name=p3 lab=driven}
C {ipin.sym} -600 60 0 0 {name=p4 lab=release}
C {ipin.sym} -600 80 0 0 {name=p5 lab=pgood}
C {opin.sym} -600 100 0 0 {name=p6 lab=fire1}
C {iopin.sym} -600 120 0 0 {name=p7 lab=vddio}
C {iopin.sym} -600 140 0 0 {name=p8 lab=vss}
