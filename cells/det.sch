v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The pull-up bias enters at ibias as a current drawn out of the diode until the bias block drives it.} -400 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -300 0 0 {name=mpb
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
C {lab_pin.sym} -180 -270 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -180 -330 0 1 {name=l2 lab=vddio}
C {lab_pin.sym} -220 -300 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} -180 -300 0 1 {name=l4 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=mpc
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
C {lab_pin.sym} 20 -270 0 1 {name=l5 lab=vcasc}
C {lab_pin.sym} 20 -330 0 1 {name=l6 lab=vddio}
C {lab_pin.sym} -20 -300 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -160 0 0 {name=mnt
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
C {lab_pin.sym} 20 -190 0 1 {name=l9 lab=vcasc}
C {lab_pin.sym} 20 -130 0 1 {name=l10 lab=vcm}
C {lab_pin.sym} -20 -160 0 0 {name=l11 lab=vcasc}
C {lab_pin.sym} 20 -160 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -60 0 0 {name=mnb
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
C {lab_pin.sym} 20 -90 0 1 {name=l13 lab=vcm}
C {lab_pin.sym} 20 -30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -20 -60 0 0 {name=l15 lab=vcasc}
C {lab_pin.sym} 20 -60 0 1 {name=l16 lab=vss}
C {ratioed_det_p.sym} 300 -200 0 0 {name=xrp}
C {lab_pin.sym} 220 -220 0 0 {name=l17 lab=padp}
C {lab_pin.sym} 220 -200 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 220 -180 0 0 {name=l19 lab=vcasc}
C {lab_pin.sym} 380 -220 0 1 {name=l20 lab=np}
C {lab_pin.sym} 380 -200 0 1 {name=l21 lab=vddio}
C {lab_pin.sym} 380 -180 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -100 0 0 {name=mn_skew_p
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
C {lab_pin.sym} 520 -130 0 1 {name=l23 lab=dp}
C {lab_pin.sym} 520 -70 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 480 -100 0 0 {name=l25 lab=np}
C {lab_pin.sym} 520 -100 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -300 0 0 {name=mp_skew_p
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
C {lab_pin.sym} 520 -270 0 1 {name=l27 lab=dp}
C {lab_pin.sym} 520 -330 0 1 {name=l28 lab=vddio}
C {lab_pin.sym} 480 -300 0 0 {name=l29 lab=np}
C {lab_pin.sym} 520 -300 0 1 {name=l30 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -100 0 0 {name=mn_down_p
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
C {lab_pin.sym} 720 -130 0 1 {name=l31 lab=lowp}
C {lab_pin.sym} 720 -70 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 680 -100 0 0 {name=l33 lab=dp}
C {lab_pin.sym} 720 -100 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -300 0 0 {name=mp_down_p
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
C {lab_pin.sym} 720 -270 0 1 {name=l35 lab=lowp}
C {lab_pin.sym} 720 -330 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 680 -300 0 0 {name=l37 lab=dp}
C {lab_pin.sym} 720 -300 0 1 {name=l38 lab=vdd}
C {ratioed_det_n.sym} 900 -200 0 0 {name=xrn}
C {lab_pin.sym} 820 -220 0 0 {name=l39 lab=padn}
C {lab_pin.sym} 820 -200 0 0 {name=l40 lab=ibias}
C {lab_pin.sym} 820 -180 0 0 {name=l41 lab=vcasc}
C {lab_pin.sym} 980 -220 0 1 {name=l42 lab=nn}
C {lab_pin.sym} 980 -200 0 1 {name=l43 lab=vddio}
C {lab_pin.sym} 980 -180 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -100 0 0 {name=mn_skew_n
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
C {lab_pin.sym} 1120 -130 0 1 {name=l45 lab=dn}
C {lab_pin.sym} 1120 -70 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1080 -100 0 0 {name=l47 lab=nn}
C {lab_pin.sym} 1120 -100 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -300 0 0 {name=mp_skew_n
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
C {lab_pin.sym} 1120 -270 0 1 {name=l49 lab=dn}
C {lab_pin.sym} 1120 -330 0 1 {name=l50 lab=vddio}
C {lab_pin.sym} 1080 -300 0 0 {name=l51 lab=nn}
C {lab_pin.sym} 1120 -300 0 1 {name=l52 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -100 0 0 {name=mn_down_n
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
C {lab_pin.sym} 1320 -130 0 1 {name=l53 lab=lown}
C {lab_pin.sym} 1320 -70 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1280 -100 0 0 {name=l55 lab=dn}
C {lab_pin.sym} 1320 -100 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -300 0 0 {name=mp_down_n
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
C {lab_pin.sym} 1320 -270 0 1 {name=l57 lab=lown}
C {lab_pin.sym} 1320 -330 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1280 -300 0 0 {name=l59 lab=dn}
C {lab_pin.sym} 1320 -300 0 1 {name=l60 lab=vdd}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=padp}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=padn}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ibias}
C {opin.sym} -400 -340 0 0 {name=p4 lab=dp}
C {opin.sym} -400 -320 0 0 {name=p5 lab=dn}
C {opin.sym} -400 -300 0 0 {name=p6 lab=lowp}
C {opin.sym} -400 -280 0 0 {name=p7 lab=lown}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=vddio}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=vss}
