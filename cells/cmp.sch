v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ARM} -200 -160 0 0 0.3 0.3 {}
T {arm_b = INV(arm)} -40 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=mn_arm_b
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=arm_b}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=arm}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 120 0 0 {name=mp_arm_b
L=4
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
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=arm_b}
C {lab_pin.sym} 20 90 0 1 {name=l6 lab=vddio}
C {lab_pin.sym} -20 120 0 0 {name=l7 lab=arm}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vddio}
T {BIAS} -200 380 0 0 0.3 0.3 {}
T {tail} -40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 540 0 0 {name=mp_tail
L=0.5
W=30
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
C {lab_pin.sym} 20 570 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 20 510 0 1 {name=l10 lab=vddio}
C {lab_pin.sym} -20 540 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 20 540 0 1 {name=l12 lab=vddio}
T {vbn} 220 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 540 0 0 {name=mp_bn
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
C {lab_pin.sym} 280 570 0 1 {name=l13 lab=bn_top}
C {lab_pin.sym} 280 510 0 1 {name=l14 lab=vddio}
C {lab_pin.sym} 240 540 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 280 540 0 1 {name=l16 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 660 0 0 {name=mp_bn_sw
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
C {lab_pin.sym} 280 690 0 1 {name=l17 lab=vbn}
C {lab_pin.sym} 280 630 0 1 {name=l18 lab=bn_top}
C {lab_pin.sym} 240 660 0 0 {name=l19 lab=arm_b}
C {lab_pin.sym} 280 660 0 1 {name=l20 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 780 0 0 {name=mn_bn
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 280 750 0 1 {name=l21 lab=vbn}
C {lab_pin.sym} 280 810 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 240 780 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} 280 780 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 900 0 0 {name=mn_bn_off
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
C {lab_pin.sym} 280 870 0 1 {name=l25 lab=vbn}
C {lab_pin.sym} 280 930 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 240 900 0 0 {name=l27 lab=arm_b}
C {lab_pin.sym} 280 900 0 1 {name=l28 lab=vss}
T {vcn} 480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 540 0 0 {name=mp_cn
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
C {lab_pin.sym} 540 570 0 1 {name=l29 lab=cn_top}
C {lab_pin.sym} 540 510 0 1 {name=l30 lab=vddio}
C {lab_pin.sym} 500 540 0 0 {name=l31 lab=ibias}
C {lab_pin.sym} 540 540 0 1 {name=l32 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 660 0 0 {name=mp_cn_sw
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
C {lab_pin.sym} 540 690 0 1 {name=l33 lab=vcn}
C {lab_pin.sym} 540 630 0 1 {name=l34 lab=cn_top}
C {lab_pin.sym} 500 660 0 0 {name=l35 lab=arm_b}
C {lab_pin.sym} 540 660 0 1 {name=l36 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 780 0 0 {name=mn_cnt
L=3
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
C {lab_pin.sym} 540 750 0 1 {name=l37 lab=vcn}
C {lab_pin.sym} 540 810 0 1 {name=l38 lab=vcnm}
C {lab_pin.sym} 500 780 0 0 {name=l39 lab=vcn}
C {lab_pin.sym} 540 780 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 900 0 0 {name=mn_cnb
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
C {lab_pin.sym} 540 870 0 1 {name=l41 lab=vcnm}
C {lab_pin.sym} 540 930 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 500 900 0 0 {name=l43 lab=vcn}
C {lab_pin.sym} 540 900 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1020 0 0 {name=mn_cn_off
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
C {lab_pin.sym} 540 990 0 1 {name=l45 lab=vcn}
C {lab_pin.sym} 540 1050 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 500 1020 0 0 {name=l47 lab=arm_b}
C {lab_pin.sym} 540 1020 0 1 {name=l48 lab=vss}
T {vcp} 740 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 540 0 0 {name=mp_cpt
L=3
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
C {lab_pin.sym} 800 570 0 1 {name=l49 lab=vcp}
C {lab_pin.sym} 800 510 0 1 {name=l50 lab=vcpm}
C {lab_pin.sym} 760 540 0 0 {name=l51 lab=vcp}
C {lab_pin.sym} 800 540 0 1 {name=l52 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 660 0 0 {name=mp_cpb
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
C {lab_pin.sym} 800 690 0 1 {name=l53 lab=vcpm}
C {lab_pin.sym} 800 630 0 1 {name=l54 lab=vddio}
C {lab_pin.sym} 760 660 0 0 {name=l55 lab=vcp}
C {lab_pin.sym} 800 660 0 1 {name=l56 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 780 0 0 {name=mn_cp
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
C {lab_pin.sym} 800 750 0 1 {name=l57 lab=vcp}
C {lab_pin.sym} 800 810 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 760 780 0 0 {name=l59 lab=vbn}
C {lab_pin.sym} 800 780 0 1 {name=l60 lab=vss}
T {FOLDED CASCODE} -200 1280 0 0 0.3 0.3 {}
T {fold, padp side} -40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1440 0 0 {name=mn_ca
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
C {lab_pin.sym} 20 1410 0 1 {name=l61 lab=xa}
C {lab_pin.sym} 20 1470 0 1 {name=l62 lab=fa}
C {lab_pin.sym} -20 1440 0 0 {name=l63 lab=vcn}
C {lab_pin.sym} 20 1440 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1560 0 0 {name=mn_sa
L=0.5
W=18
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
C {lab_pin.sym} 20 1530 0 1 {name=l65 lab=fa}
C {lab_pin.sym} 20 1590 0 1 {name=l66 lab=vss}
C {lab_pin.sym} -20 1560 0 0 {name=l67 lab=vbn}
C {lab_pin.sym} 20 1560 0 1 {name=l68 lab=vss}
T {fold, padn side} 220 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1440 0 0 {name=mn_cb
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
C {lab_pin.sym} 280 1410 0 1 {name=l69 lab=out}
C {lab_pin.sym} 280 1470 0 1 {name=l70 lab=fb}
C {lab_pin.sym} 240 1440 0 0 {name=l71 lab=vcn}
C {lab_pin.sym} 280 1440 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1560 0 0 {name=mn_sb
L=0.5
W=18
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
C {lab_pin.sym} 280 1530 0 1 {name=l73 lab=fb}
C {lab_pin.sym} 280 1590 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 240 1560 0 0 {name=l75 lab=vbn}
C {lab_pin.sym} 280 1560 0 1 {name=l76 lab=vss}
T {out held low while disarmed} 480 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1440 0 0 {name=mn_out_off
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
C {lab_pin.sym} 540 1410 0 1 {name=l77 lab=out}
C {lab_pin.sym} 540 1470 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 500 1440 0 0 {name=l79 lab=arm_b}
C {lab_pin.sym} 540 1440 0 1 {name=l80 lab=vss}
T {FIRE PATH} -200 1820 0 0 0.3 0.3 {}
T {out_b = INV(out)} -40 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1980 0 0 {name=mn_out_b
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
C {lab_pin.sym} 20 1950 0 1 {name=l81 lab=out_b}
C {lab_pin.sym} 20 2010 0 1 {name=l82 lab=vss}
C {lab_pin.sym} -20 1980 0 0 {name=l83 lab=out}
C {lab_pin.sym} 20 1980 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2100 0 0 {name=mp_out_b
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
C {lab_pin.sym} 20 2130 0 1 {name=l85 lab=out_b}
C {lab_pin.sym} 20 2070 0 1 {name=l86 lab=vddio}
C {lab_pin.sym} -20 2100 0 0 {name=l87 lab=out}
C {lab_pin.sym} 20 2100 0 1 {name=l88 lab=vddio}
T {fire2 = NOR2(out_b, ready_b)} 220 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1980 0 0 {name=mp_fire2_out_b
L=0.5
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
C {lab_pin.sym} 280 2010 0 1 {name=l89 lab=fire2}
C {lab_pin.sym} 280 1950 0 1 {name=l90 lab=fire2_stack1}
C {lab_pin.sym} 240 1980 0 0 {name=l91 lab=out_b}
C {lab_pin.sym} 280 1980 0 1 {name=l92 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 2100 0 0 {name=mp_fire2_ready_b
L=0.5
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
C {lab_pin.sym} 280 2130 0 1 {name=l93 lab=fire2_stack1}
C {lab_pin.sym} 280 2070 0 1 {name=l94 lab=vddio}
C {lab_pin.sym} 240 2100 0 0 {name=l95 lab=ready_b}
C {lab_pin.sym} 280 2100 0 1 {name=l96 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 2220 0 0 {name=mn_fire2_out_b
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
C {lab_pin.sym} 280 2190 0 1 {name=l97 lab=fire2}
C {lab_pin.sym} 280 2250 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 240 2220 0 0 {name=l99 lab=out_b}
C {lab_pin.sym} 280 2220 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 2340 0 0 {name=mn_fire2_ready_b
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
C {lab_pin.sym} 280 2310 0 1 {name=l101 lab=fire2}
C {lab_pin.sym} 280 2370 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 240 2340 0 0 {name=l103 lab=ready_b}
C {lab_pin.sym} 280 2340 0 1 {name=l104 lab=vss}
T {READY GATE} -200 2600 0 0 0.3 0.3 {}
T {se0 = NOR2(dp, dn)} -40 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2760 0 0 {name=mp_se0_dp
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
C {lab_pin.sym} 20 2790 0 1 {name=l105 lab=se0}
C {lab_pin.sym} 20 2730 0 1 {name=l106 lab=se0_stack1}
C {lab_pin.sym} -20 2760 0 0 {name=l107 lab=dp}
C {lab_pin.sym} 20 2760 0 1 {name=l108 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2880 0 0 {name=mp_se0_dn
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
C {lab_pin.sym} 20 2910 0 1 {name=l109 lab=se0_stack1}
C {lab_pin.sym} 20 2850 0 1 {name=l110 lab=vddio}
C {lab_pin.sym} -20 2880 0 0 {name=l111 lab=dn}
C {lab_pin.sym} 20 2880 0 1 {name=l112 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3000 0 0 {name=mn_se0_dp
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
C {lab_pin.sym} 20 2970 0 1 {name=l113 lab=se0}
C {lab_pin.sym} 20 3030 0 1 {name=l114 lab=vss}
C {lab_pin.sym} -20 3000 0 0 {name=l115 lab=dp}
C {lab_pin.sym} 20 3000 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3120 0 0 {name=mn_se0_dn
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
C {lab_pin.sym} 20 3090 0 1 {name=l117 lab=se0}
C {lab_pin.sym} 20 3150 0 1 {name=l118 lab=vss}
C {lab_pin.sym} -20 3120 0 0 {name=l119 lab=dn}
C {lab_pin.sym} 20 3120 0 1 {name=l120 lab=vss}
T {arm_wait = INV(arm), slow fall} 220 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 2760 0 0 {name=mp_arm_wait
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
C {lab_pin.sym} 280 2790 0 1 {name=l121 lab=arm_wait}
C {lab_pin.sym} 280 2730 0 1 {name=l122 lab=vddio}
C {lab_pin.sym} 240 2760 0 0 {name=l123 lab=arm}
C {lab_pin.sym} 280 2760 0 1 {name=l124 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 2880 0 0 {name=mn_arm_wait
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
C {lab_pin.sym} 280 2850 0 1 {name=l125 lab=arm_wait}
C {lab_pin.sym} 280 2910 0 1 {name=l126 lab=arm_slow}
C {lab_pin.sym} 240 2880 0 0 {name=l127 lab=arm}
C {lab_pin.sym} 280 2880 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 3000 0 0 {name=mn_arm_slow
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 280 2970 0 1 {name=l129 lab=arm_slow}
C {lab_pin.sym} 280 3030 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 240 3000 0 0 {name=l131 lab=vddio}
C {lab_pin.sym} 280 3000 0 1 {name=l132 lab=vss}
T {arm_wait cap} 480 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 2760 0 0 {name=mc_arm_wait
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 540 2730 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 540 2790 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 500 2760 0 0 {name=l135 lab=arm_wait}
C {lab_pin.sym} 540 2760 0 1 {name=l136 lab=vss}
T {arm_late_raw = INV(arm_wait)} 740 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 2760 0 0 {name=mn_arm_late_raw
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
C {lab_pin.sym} 800 2730 0 1 {name=l137 lab=arm_late_raw}
C {lab_pin.sym} 800 2790 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 760 2760 0 0 {name=l139 lab=arm_wait}
C {lab_pin.sym} 800 2760 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 2880 0 0 {name=mp_arm_late_raw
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
C {lab_pin.sym} 800 2910 0 1 {name=l141 lab=arm_late_raw}
C {lab_pin.sym} 800 2850 0 1 {name=l142 lab=vddio}
C {lab_pin.sym} 760 2880 0 0 {name=l143 lab=arm_wait}
C {lab_pin.sym} 800 2880 0 1 {name=l144 lab=vddio}
T {arm_late_b = INV(arm_late_raw)} 1000 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 2760 0 0 {name=mn_arm_late_b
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
C {lab_pin.sym} 1060 2730 0 1 {name=l145 lab=arm_late_b}
C {lab_pin.sym} 1060 2790 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1020 2760 0 0 {name=l147 lab=arm_late_raw}
C {lab_pin.sym} 1060 2760 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 2880 0 0 {name=mp_arm_late_b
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
C {lab_pin.sym} 1060 2910 0 1 {name=l149 lab=arm_late_b}
C {lab_pin.sym} 1060 2850 0 1 {name=l150 lab=vddio}
C {lab_pin.sym} 1020 2880 0 0 {name=l151 lab=arm_late_raw}
C {lab_pin.sym} 1060 2880 0 1 {name=l152 lab=vddio}
T {arm_late = INV(arm_late_b)} 1260 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 2760 0 0 {name=mn_arm_late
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
C {lab_pin.sym} 1320 2730 0 1 {name=l153 lab=arm_late}
C {lab_pin.sym} 1320 2790 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 1280 2760 0 0 {name=l155 lab=arm_late_b}
C {lab_pin.sym} 1320 2760 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 2880 0 0 {name=mp_arm_late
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
C {lab_pin.sym} 1320 2910 0 1 {name=l157 lab=arm_late}
C {lab_pin.sym} 1320 2850 0 1 {name=l158 lab=vddio}
C {lab_pin.sym} 1280 2880 0 0 {name=l159 lab=arm_late_b}
C {lab_pin.sym} 1320 2880 0 1 {name=l160 lab=vddio}
T {set_b = NAND3(arm_late, se0, out_b)} 1520 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 2760 0 0 {name=mp_set_b_arm_late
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
C {lab_pin.sym} 1580 2790 0 1 {name=l161 lab=set_b}
C {lab_pin.sym} 1580 2730 0 1 {name=l162 lab=vddio}
C {lab_pin.sym} 1540 2760 0 0 {name=l163 lab=arm_late}
C {lab_pin.sym} 1580 2760 0 1 {name=l164 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 2880 0 0 {name=mp_set_b_se0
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
C {lab_pin.sym} 1580 2910 0 1 {name=l165 lab=set_b}
C {lab_pin.sym} 1580 2850 0 1 {name=l166 lab=vddio}
C {lab_pin.sym} 1540 2880 0 0 {name=l167 lab=se0}
C {lab_pin.sym} 1580 2880 0 1 {name=l168 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 3000 0 0 {name=mp_set_b_out_b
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
C {lab_pin.sym} 1580 3030 0 1 {name=l169 lab=set_b}
C {lab_pin.sym} 1580 2970 0 1 {name=l170 lab=vddio}
C {lab_pin.sym} 1540 3000 0 0 {name=l171 lab=out_b}
C {lab_pin.sym} 1580 3000 0 1 {name=l172 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 3120 0 0 {name=mn_set_b_arm_late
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
C {lab_pin.sym} 1580 3090 0 1 {name=l173 lab=set_b}
C {lab_pin.sym} 1580 3150 0 1 {name=l174 lab=set_b_stack1}
C {lab_pin.sym} 1540 3120 0 0 {name=l175 lab=arm_late}
C {lab_pin.sym} 1580 3120 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 3240 0 0 {name=mn_set_b_se0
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
C {lab_pin.sym} 1580 3210 0 1 {name=l177 lab=set_b_stack1}
C {lab_pin.sym} 1580 3270 0 1 {name=l178 lab=set_b_stack2}
C {lab_pin.sym} 1540 3240 0 0 {name=l179 lab=se0}
C {lab_pin.sym} 1580 3240 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 3360 0 0 {name=mn_set_b_out_b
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
C {lab_pin.sym} 1580 3330 0 1 {name=l181 lab=set_b_stack2}
C {lab_pin.sym} 1580 3390 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1540 3360 0 0 {name=l183 lab=out_b}
C {lab_pin.sym} 1580 3360 0 1 {name=l184 lab=vss}
T {ready = NAND2(set_b, ready_b)} 1780 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 2760 0 0 {name=mp_ready_set_b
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
C {lab_pin.sym} 1840 2790 0 1 {name=l185 lab=ready}
C {lab_pin.sym} 1840 2730 0 1 {name=l186 lab=vddio}
C {lab_pin.sym} 1800 2760 0 0 {name=l187 lab=set_b}
C {lab_pin.sym} 1840 2760 0 1 {name=l188 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 2880 0 0 {name=mp_ready_ready_b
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
C {lab_pin.sym} 1840 2910 0 1 {name=l189 lab=ready}
C {lab_pin.sym} 1840 2850 0 1 {name=l190 lab=vddio}
C {lab_pin.sym} 1800 2880 0 0 {name=l191 lab=ready_b}
C {lab_pin.sym} 1840 2880 0 1 {name=l192 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 3000 0 0 {name=mn_ready_set_b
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
C {lab_pin.sym} 1840 2970 0 1 {name=l193 lab=ready}
C {lab_pin.sym} 1840 3030 0 1 {name=l194 lab=ready_stack1}
C {lab_pin.sym} 1800 3000 0 0 {name=l195 lab=set_b}
C {lab_pin.sym} 1840 3000 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 3120 0 0 {name=mn_ready_ready_b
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
C {lab_pin.sym} 1840 3090 0 1 {name=l197 lab=ready_stack1}
C {lab_pin.sym} 1840 3150 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 1800 3120 0 0 {name=l199 lab=ready_b}
C {lab_pin.sym} 1840 3120 0 1 {name=l200 lab=vss}
T {ready_b = NAND3(ready, arm, pgood)} 2040 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 2760 0 0 {name=mp_ready_b_ready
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
C {lab_pin.sym} 2100 2790 0 1 {name=l201 lab=ready_b}
C {lab_pin.sym} 2100 2730 0 1 {name=l202 lab=vddio}
C {lab_pin.sym} 2060 2760 0 0 {name=l203 lab=ready}
C {lab_pin.sym} 2100 2760 0 1 {name=l204 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 2880 0 0 {name=mp_ready_b_arm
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
C {lab_pin.sym} 2100 2910 0 1 {name=l205 lab=ready_b}
C {lab_pin.sym} 2100 2850 0 1 {name=l206 lab=vddio}
C {lab_pin.sym} 2060 2880 0 0 {name=l207 lab=arm}
C {lab_pin.sym} 2100 2880 0 1 {name=l208 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 3000 0 0 {name=mp_ready_b_pgood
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
C {lab_pin.sym} 2100 3030 0 1 {name=l209 lab=ready_b}
C {lab_pin.sym} 2100 2970 0 1 {name=l210 lab=vddio}
C {lab_pin.sym} 2060 3000 0 0 {name=l211 lab=pgood}
C {lab_pin.sym} 2100 3000 0 1 {name=l212 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 3120 0 0 {name=mn_ready_b_ready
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
C {lab_pin.sym} 2100 3090 0 1 {name=l213 lab=ready_b}
C {lab_pin.sym} 2100 3150 0 1 {name=l214 lab=ready_b_stack1}
C {lab_pin.sym} 2060 3120 0 0 {name=l215 lab=ready}
C {lab_pin.sym} 2100 3120 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 3240 0 0 {name=mn_ready_b_arm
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
C {lab_pin.sym} 2100 3210 0 1 {name=l217 lab=ready_b_stack1}
C {lab_pin.sym} 2100 3270 0 1 {name=l218 lab=ready_b_stack2}
C {lab_pin.sym} 2060 3240 0 0 {name=l219 lab=arm}
C {lab_pin.sym} 2100 3240 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 3360 0 0 {name=mn_ready_b_pgood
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
C {lab_pin.sym} 2100 3330 0 1 {name=l221 lab=ready_b_stack2}
C {lab_pin.sym} 2100 3390 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 2060 3360 0 0 {name=l223 lab=pgood}
C {lab_pin.sym} 2100 3360 0 1 {name=l224 lab=vss}
T {END LATCH} -200 3620 0 0 0.3 0.3 {}
T {fire2_b = INV(fire2)} -40 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3780 0 0 {name=mn_fire2_b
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
C {lab_pin.sym} 20 3750 0 1 {name=l225 lab=fire2_b}
C {lab_pin.sym} 20 3810 0 1 {name=l226 lab=vss}
C {lab_pin.sym} -20 3780 0 0 {name=l227 lab=fire2}
C {lab_pin.sym} 20 3780 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3900 0 0 {name=mp_fire2_b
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
C {lab_pin.sym} 20 3930 0 1 {name=l229 lab=fire2_b}
C {lab_pin.sym} 20 3870 0 1 {name=l230 lab=vddio}
C {lab_pin.sym} -20 3900 0 0 {name=l231 lab=fire2}
C {lab_pin.sym} 20 3900 0 1 {name=l232 lab=vddio}
T {clear_b = INV(clear)} 220 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 3780 0 0 {name=mn_clear_b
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
C {lab_pin.sym} 280 3750 0 1 {name=l233 lab=clear_b}
C {lab_pin.sym} 280 3810 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 240 3780 0 0 {name=l235 lab=clear}
C {lab_pin.sym} 280 3780 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 3900 0 0 {name=mp_clear_b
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
C {lab_pin.sym} 280 3930 0 1 {name=l237 lab=clear_b}
C {lab_pin.sym} 280 3870 0 1 {name=l238 lab=vddio}
C {lab_pin.sym} 240 3900 0 0 {name=l239 lab=clear}
C {lab_pin.sym} 280 3900 0 1 {name=l240 lab=vddio}
T {end_latch = NAND2(fire2_b, end_b)} 480 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 3780 0 0 {name=mp_end_latch_fire2_b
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
C {lab_pin.sym} 540 3810 0 1 {name=l241 lab=end_latch}
C {lab_pin.sym} 540 3750 0 1 {name=l242 lab=vddio}
C {lab_pin.sym} 500 3780 0 0 {name=l243 lab=fire2_b}
C {lab_pin.sym} 540 3780 0 1 {name=l244 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 3900 0 0 {name=mp_end_latch_end_b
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
C {lab_pin.sym} 540 3930 0 1 {name=l245 lab=end_latch}
C {lab_pin.sym} 540 3870 0 1 {name=l246 lab=vddio}
C {lab_pin.sym} 500 3900 0 0 {name=l247 lab=end_b}
C {lab_pin.sym} 540 3900 0 1 {name=l248 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 4020 0 0 {name=mn_end_latch_fire2_b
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
C {lab_pin.sym} 540 3990 0 1 {name=l249 lab=end_latch}
C {lab_pin.sym} 540 4050 0 1 {name=l250 lab=end_latch_stack1}
C {lab_pin.sym} 500 4020 0 0 {name=l251 lab=fire2_b}
C {lab_pin.sym} 540 4020 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 4140 0 0 {name=mn_end_latch_end_b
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
C {lab_pin.sym} 540 4110 0 1 {name=l253 lab=end_latch_stack1}
C {lab_pin.sym} 540 4170 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 500 4140 0 0 {name=l255 lab=end_b}
C {lab_pin.sym} 540 4140 0 1 {name=l256 lab=vss}
T {end_b = NAND3(end_latch, clear_b, pgood)} 740 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 3780 0 0 {name=mp_end_b_end_latch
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
C {lab_pin.sym} 800 3810 0 1 {name=l257 lab=end_b}
C {lab_pin.sym} 800 3750 0 1 {name=l258 lab=vddio}
C {lab_pin.sym} 760 3780 0 0 {name=l259 lab=end_latch}
C {lab_pin.sym} 800 3780 0 1 {name=l260 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 3900 0 0 {name=mp_end_b_clear_b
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
C {lab_pin.sym} 800 3930 0 1 {name=l261 lab=end_b}
C {lab_pin.sym} 800 3870 0 1 {name=l262 lab=vddio}
C {lab_pin.sym} 760 3900 0 0 {name=l263 lab=clear_b}
C {lab_pin.sym} 800 3900 0 1 {name=l264 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 4020 0 0 {name=mp_end_b_pgood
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
C {lab_pin.sym} 800 4050 0 1 {name=l265 lab=end_b}
C {lab_pin.sym} 800 3990 0 1 {name=l266 lab=vddio}
C {lab_pin.sym} 760 4020 0 0 {name=l267 lab=pgood}
C {lab_pin.sym} 800 4020 0 1 {name=l268 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 4140 0 0 {name=mn_end_b_end_latch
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
C {lab_pin.sym} 800 4110 0 1 {name=l269 lab=end_b}
C {lab_pin.sym} 800 4170 0 1 {name=l270 lab=end_b_stack1}
C {lab_pin.sym} 760 4140 0 0 {name=l271 lab=end_latch}
C {lab_pin.sym} 800 4140 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 4260 0 0 {name=mn_end_b_clear_b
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
C {lab_pin.sym} 800 4230 0 1 {name=l273 lab=end_b_stack1}
C {lab_pin.sym} 800 4290 0 1 {name=l274 lab=end_b_stack2}
C {lab_pin.sym} 760 4260 0 0 {name=l275 lab=clear_b}
C {lab_pin.sym} 800 4260 0 1 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 4380 0 0 {name=mn_end_b_pgood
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
C {lab_pin.sym} 800 4350 0 1 {name=l277 lab=end_b_stack2}
C {lab_pin.sym} 800 4410 0 1 {name=l278 lab=vss}
C {lab_pin.sym} 760 4380 0 0 {name=l279 lab=pgood}
C {lab_pin.sym} 800 4380 0 1 {name=l280 lab=vss}
C {cmp_pair.sym} -1200 0 0 0 {name=xpair}
C {lab_pin.sym} -1280 -20 0 0 {name=l281 lab=padp}
C {lab_pin.sym} -1280 0 0 0 {name=l282 lab=padn}
C {lab_pin.sym} -1120 -20 0 1 {name=l283 lab=fa}
C {lab_pin.sym} -1120 0 0 1 {name=l284 lab=fb}
C {lab_pin.sym} -1120 20 0 1 {name=l285 lab=tail}
C {cmp_load.sym} -1200 200 0 0 {name=xload}
C {lab_pin.sym} -1280 170 0 0 {name=l286 lab=xa}
C {lab_pin.sym} -1280 190 0 0 {name=l287 lab=vcp}
C {lab_pin.sym} -1280 210 0 0 {name=l288 lab=out}
C {lab_pin.sym} -1280 230 0 0 {name=l289 lab=vddio}
T {The pair's padp side has twice the units of its padn side, so cmp_out rises about 100 mV after padp passes padn.} -200 -400 0 0 0.3 0.3 {}
T {The tail shares the detector's bias diode and is never switched. While arm is low the sinks, cascodes and out are held off, so the pair has no path to ground and nothing is drawn.} -200 -360 0 0 0.3 0.3 {}
T {arm_b has L = 4, so the bias switches turn on over a few ns. With a sharp arm_b the transient of the system testbench stopped at the arm edge (timestep too small) in ngspice's hsa mode.} -200 -320 0 0 0.3 0.3 {}
T {arm_wait falls through one long NMOS, always on, into a MOS capacitor, so ready can set only after the bias has settled. The long device's gate sits on vddio, so arm does not kick its channel charge into arm_wait.} -200 -280 0 0 0.3 0.3 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=padp}
C {iopin.sym} -600 20 0 0 {name=p2 lab=padn}
C {ipin.sym} -600 40 0 0 {name=p3 lab=dp}
C {ipin.sym} -600 60 0 0 {name=p4 lab=dn}
C {ipin.sym} -600 80 0 0 {name=p5 lab=arm}
C {ipin.sym} -600 100 0 0 {name=p6 lab=clear}
C {ipin.sym} -600 120 0 0 {name=p7 lab=pgood}
C {ipin.sym} -600 140 0 0 {name=p8 lab=ibias}
C {opin.sym} -600 160 0 0 {name=p9 lab=out}
C {opin.sym} -600 180 0 0 {name=p10 lab=ready}
C {opin.sym} -600 200 0 0 {name=p11 lab=fire2}
C {opin.sym} -600 220 0 0 {name=p12 lab=end_latch}
C {iopin.sym} -600 240 0 0 {name=p13 lab=vddio}
C {iopin.sym} -600 260 0 0 {name=p14 lab=vss}
