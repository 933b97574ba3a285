v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PADP DETECTOR} -200 -160 0 0 0.3 0.3 {}
T {sense_p = Schmitt(padp), low while padp is high} -40 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=mp_keep_p
L=4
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
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=sense_p}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vddio}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=high_p}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 120 0 0 {name=mp_pad_p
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
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=sense_p}
C {lab_pin.sym} 20 90 0 1 {name=l6 lab=vddio}
C {lab_pin.sym} -20 120 0 0 {name=l7 lab=padp}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=mn_high_p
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
C {lab_pin.sym} 20 210 0 1 {name=l9 lab=sense_p}
C {lab_pin.sym} 20 270 0 1 {name=l10 lab=mid_p}
C {lab_pin.sym} -20 240 0 0 {name=l11 lab=padp}
C {lab_pin.sym} 20 240 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 360 0 0 {name=mn_low_p
L=1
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
C {lab_pin.sym} 20 330 0 1 {name=l13 lab=mid_p}
C {lab_pin.sym} 20 390 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -20 360 0 0 {name=l15 lab=padp}
C {lab_pin.sym} 20 360 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 360 0 0 {name=mn_follow_p
L=0.5
W=0.65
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
C {lab_pin.sym} 280 330 0 1 {name=l17 lab=vddio}
C {lab_pin.sym} 280 390 0 1 {name=l18 lab=mid_p}
C {lab_pin.sym} 240 360 0 0 {name=l19 lab=sense_p}
C {lab_pin.sym} 280 360 0 1 {name=l20 lab=vss}
T {high_p = INV(sense_p)} 480 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=mp_out_p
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
C {lab_pin.sym} 540 30 0 1 {name=l21 lab=high_p}
C {lab_pin.sym} 540 -30 0 1 {name=l22 lab=vddio}
C {lab_pin.sym} 500 0 0 0 {name=l23 lab=sense_p}
C {lab_pin.sym} 540 0 0 1 {name=l24 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 120 0 0 {name=mn_out_p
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
C {lab_pin.sym} 540 90 0 1 {name=l25 lab=high_p}
C {lab_pin.sym} 540 150 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 500 120 0 0 {name=l27 lab=sense_p}
C {lab_pin.sym} 540 120 0 1 {name=l28 lab=vss}
T {PADN DETECTOR} -200 640 0 0 0.3 0.3 {}
T {sense_n = Schmitt(padn), low while padn is high} -40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=mp_keep_n
L=4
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
C {lab_pin.sym} 20 830 0 1 {name=l29 lab=sense_n}
C {lab_pin.sym} 20 770 0 1 {name=l30 lab=vddio}
C {lab_pin.sym} -20 800 0 0 {name=l31 lab=high_n}
C {lab_pin.sym} 20 800 0 1 {name=l32 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 920 0 0 {name=mp_pad_n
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
C {lab_pin.sym} 20 950 0 1 {name=l33 lab=sense_n}
C {lab_pin.sym} 20 890 0 1 {name=l34 lab=vddio}
C {lab_pin.sym} -20 920 0 0 {name=l35 lab=padn}
C {lab_pin.sym} 20 920 0 1 {name=l36 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1040 0 0 {name=mn_high_n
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
C {lab_pin.sym} 20 1010 0 1 {name=l37 lab=sense_n}
C {lab_pin.sym} 20 1070 0 1 {name=l38 lab=mid_n}
C {lab_pin.sym} -20 1040 0 0 {name=l39 lab=padn}
C {lab_pin.sym} 20 1040 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1160 0 0 {name=mn_low_n
L=1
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
C {lab_pin.sym} 20 1130 0 1 {name=l41 lab=mid_n}
C {lab_pin.sym} 20 1190 0 1 {name=l42 lab=vss}
C {lab_pin.sym} -20 1160 0 0 {name=l43 lab=padn}
C {lab_pin.sym} 20 1160 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1160 0 0 {name=mn_follow_n
L=0.5
W=0.65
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
C {lab_pin.sym} 280 1130 0 1 {name=l45 lab=vddio}
C {lab_pin.sym} 280 1190 0 1 {name=l46 lab=mid_n}
C {lab_pin.sym} 240 1160 0 0 {name=l47 lab=sense_n}
C {lab_pin.sym} 280 1160 0 1 {name=l48 lab=vss}
T {high_n = INV(sense_n)} 480 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 800 0 0 {name=mp_out_n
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
C {lab_pin.sym} 540 830 0 1 {name=l49 lab=high_n}
C {lab_pin.sym} 540 770 0 1 {name=l50 lab=vddio}
C {lab_pin.sym} 500 800 0 0 {name=l51 lab=sense_n}
C {lab_pin.sym} 540 800 0 1 {name=l52 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 920 0 0 {name=mn_out_n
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
C {lab_pin.sym} 540 890 0 1 {name=l53 lab=high_n}
C {lab_pin.sym} 540 950 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 500 920 0 0 {name=l55 lab=sense_n}
C {lab_pin.sym} 540 920 0 1 {name=l56 lab=vss}
T {DRIVEN} 800 -160 0 0 0.3 0.3 {}
T {driven = NAND2(sense_p, sense_n) = high_p OR high_n} 960 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=mp_driven_p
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
C {lab_pin.sym} 1020 30 0 1 {name=l57 lab=driven}
C {lab_pin.sym} 1020 -30 0 1 {name=l58 lab=vddio}
C {lab_pin.sym} 980 0 0 0 {name=l59 lab=sense_p}
C {lab_pin.sym} 1020 0 0 1 {name=l60 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 0 0 0 {name=mp_driven_n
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
C {lab_pin.sym} 1280 30 0 1 {name=l61 lab=driven}
C {lab_pin.sym} 1280 -30 0 1 {name=l62 lab=vddio}
C {lab_pin.sym} 1240 0 0 0 {name=l63 lab=sense_n}
C {lab_pin.sym} 1280 0 0 1 {name=l64 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 120 0 0 {name=mn_driven_p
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 90 0 1 {name=l65 lab=driven}
C {lab_pin.sym} 1020 150 0 1 {name=l66 lab=driven_stack}
C {lab_pin.sym} 980 120 0 0 {name=l67 lab=sense_p}
C {lab_pin.sym} 1020 120 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 240 0 0 {name=mn_driven_n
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 210 0 1 {name=l69 lab=driven_stack}
C {lab_pin.sym} 1020 270 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 980 240 0 0 {name=l71 lab=sense_n}
C {lab_pin.sym} 1020 240 0 1 {name=l72 lab=vss}
T {The rising trip is set by mn_low against the follower mn_follow, which holds mid near vddio less a threshold until the pad rises, so the trip is close to a fixed fraction of vddio.} -200 -400 0 0 0.3 0.3 {}
T {mp_pad and the pull-down stack set the falling trip. mp_keep holds sense high until mn_high conducts.} -200 -360 0 0 0.3 0.3 {}
T {With a pad at 0 V or 3.3 V every path from vddio to vss holds an off device.} -200 -320 0 0 0.3 0.3 {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=padp}
C {ipin.sym} -600 -180 0 0 {name=p2 lab=padn}
C {opin.sym} -600 -160 0 0 {name=p3 lab=high_p}
C {opin.sym} -600 -140 0 0 {name=p4 lab=high_n}
C {opin.sym} -600 -120 0 0 {name=p5 lab=driven}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=vddio}
C {iopin.sym} -600 -80 0 0 {name=p7 lab=vss}
