v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mcvx lets vx follow a vddio ramp, because the weak pull-up alone lags it and vdd_ok would read high with vdd absent.} -400 -240 0 0 0.3 0.3 {}
T {The reference current is delta-VBE over R1 plus VBE over R2, both trimmed strings, so the code that sets the RC sets it too.} -400 -200 0 0 0.3 0.3 {}
T {xrd is a copy of R1 on the same code, so the supply check stands a fixed fraction of the reference voltage above the core at every corner.} -400 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=mpa
L=10
W=4
nf=1
mult=2
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vddio}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=mpb
L=10
W=4
nf=1
mult=2
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=vddio}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=mna
L=8
W=1
nf=1
mult=20
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=na}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=mnb
L=8
W=1
nf=1
mult=25
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=nb}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
C {pnp_bias_large.sym} 800 0 0 0 {name=xq
}
C {lab_pin.sym} 720 -30 0 0 {name=l17 lab=na}
C {lab_pin.sym} 720 -10 0 0 {name=l18 lab=qe}
C {lab_pin.sym} 720 10 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 720 30 0 0 {name=l20 lab=vss}
C {bias_r1.sym} 1000 0 0 0 {name=xr1
}
C {lab_pin.sym} 920 -90 0 0 {name=l21 lab=nb}
C {lab_pin.sym} 920 -70 0 0 {name=l22 lab=qe}
C {lab_pin.sym} 920 -50 0 0 {name=l23 lab=tio[0]}
C {lab_pin.sym} 920 -30 0 0 {name=l24 lab=tio[1]}
C {lab_pin.sym} 920 -10 0 0 {name=l25 lab=tio[2]}
C {lab_pin.sym} 920 10 0 0 {name=l26 lab=tio[3]}
C {lab_pin.sym} 920 30 0 0 {name=l27 lab=tio[4]}
C {lab_pin.sym} 920 50 0 0 {name=l28 lab=tio[5]}
C {lab_pin.sym} 920 70 0 0 {name=l29 lab=vddio}
C {lab_pin.sym} 920 90 0 0 {name=l30 lab=vss}
C {bias_r2.sym} 1200 0 0 0 {name=xr2a
}
C {lab_pin.sym} 1120 -90 0 0 {name=l31 lab=na}
C {lab_pin.sym} 1120 -70 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1120 -50 0 0 {name=l33 lab=tio[0]}
C {lab_pin.sym} 1120 -30 0 0 {name=l34 lab=tio[1]}
C {lab_pin.sym} 1120 -10 0 0 {name=l35 lab=tio[2]}
C {lab_pin.sym} 1120 10 0 0 {name=l36 lab=tio[3]}
C {lab_pin.sym} 1120 30 0 0 {name=l37 lab=tio[4]}
C {lab_pin.sym} 1120 50 0 0 {name=l38 lab=tio[5]}
C {lab_pin.sym} 1120 70 0 0 {name=l39 lab=vddio}
C {lab_pin.sym} 1120 90 0 0 {name=l40 lab=vss}
C {bias_r2.sym} 1400 0 0 0 {name=xr2b
}
C {lab_pin.sym} 1320 -90 0 0 {name=l41 lab=nb}
C {lab_pin.sym} 1320 -70 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1320 -50 0 0 {name=l43 lab=tio[0]}
C {lab_pin.sym} 1320 -30 0 0 {name=l44 lab=tio[1]}
C {lab_pin.sym} 1320 -10 0 0 {name=l45 lab=tio[2]}
C {lab_pin.sym} 1320 10 0 0 {name=l46 lab=tio[3]}
C {lab_pin.sym} 1320 30 0 0 {name=l47 lab=tio[4]}
C {lab_pin.sym} 1320 50 0 0 {name=l48 lab=tio[5]}
C {lab_pin.sym} 1320 70 0 0 {name=l49 lab=vddio}
C {lab_pin.sym} 1320 90 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=mpe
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
C {lab_pin.sym} 20 230 0 1 {name=l51 lab=su1}
C {lab_pin.sym} -20 200 0 0 {name=l52 lab=en_io_b}
C {lab_pin.sym} 20 170 0 1 {name=l53 lab=vddio}
C {lab_pin.sym} 20 200 0 1 {name=l54 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 200 0 0 {name=mpu1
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
C {lab_pin.sym} 220 230 0 1 {name=l55 lab=su2}
C {lab_pin.sym} 180 200 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 220 170 0 1 {name=l57 lab=su1}
C {lab_pin.sym} 220 200 0 1 {name=l58 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 200 0 0 {name=mpu2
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
C {lab_pin.sym} 420 230 0 1 {name=l59 lab=su}
C {lab_pin.sym} 380 200 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 420 170 0 1 {name=l61 lab=su2}
C {lab_pin.sym} 420 200 0 1 {name=l62 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=mnu
L=1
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
C {lab_pin.sym} 620 170 0 1 {name=l63 lab=su}
C {lab_pin.sym} 580 200 0 0 {name=l64 lab=vbn}
C {lab_pin.sym} 620 230 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=mnud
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
C {lab_pin.sym} 820 170 0 1 {name=l67 lab=su}
C {lab_pin.sym} 780 200 0 0 {name=l68 lab=en_io_b}
C {lab_pin.sym} 820 230 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=mnk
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
C {lab_pin.sym} 1020 170 0 1 {name=l71 lab=vbp}
C {lab_pin.sym} 980 200 0 0 {name=l72 lab=su}
C {lab_pin.sym} 1020 230 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 200 0 0 {name=mpoff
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
C {lab_pin.sym} 1220 230 0 1 {name=l75 lab=vbp}
C {lab_pin.sym} 1180 200 0 0 {name=l76 lab=en_io}
C {lab_pin.sym} 1220 170 0 1 {name=l77 lab=vddio}
C {lab_pin.sym} 1220 200 0 1 {name=l78 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 200 0 0 {name=mnoff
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
C {lab_pin.sym} 1420 170 0 1 {name=l79 lab=vbn}
C {lab_pin.sym} 1380 200 0 0 {name=l80 lab=en_io_b}
C {lab_pin.sym} 1420 230 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=mps
L=10
W=4
nf=1
mult=3
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 430 0 1 {name=l83 lab=sref}
C {lab_pin.sym} -20 400 0 0 {name=l84 lab=vbp}
C {lab_pin.sym} 20 370 0 1 {name=l85 lab=vddio}
C {lab_pin.sym} 20 400 0 1 {name=l86 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 400 0 0 {name=mpc
L=10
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
C {lab_pin.sym} 220 430 0 1 {name=l87 lab=vcn}
C {lab_pin.sym} 180 400 0 0 {name=l88 lab=vbp}
C {lab_pin.sym} 220 370 0 1 {name=l89 lab=vddio}
C {lab_pin.sym} 220 400 0 1 {name=l90 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=mnc
L=8
W=0.5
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
C {lab_pin.sym} 420 370 0 1 {name=l91 lab=vcn}
C {lab_pin.sym} 380 400 0 0 {name=l92 lab=vcn}
C {lab_pin.sym} 420 430 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l94 lab=vss}
C {bias_sink.sym} 600 400 0 0 {name=xsink
}
C {lab_pin.sym} 680 370 0 1 {name=l95 lab=sref}
C {lab_pin.sym} 520 370 0 0 {name=l96 lab=vcn}
C {lab_pin.sym} 680 390 0 1 {name=l97 lab=ibias_det}
C {lab_pin.sym} 680 410 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 400 0 0 {name=mnei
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
C {lab_pin.sym} 820 370 0 1 {name=l99 lab=en_b_lv}
C {lab_pin.sym} 780 400 0 0 {name=l100 lab=en}
C {lab_pin.sym} 820 430 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 400 0 0 {name=mpei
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
C {lab_pin.sym} 1020 430 0 1 {name=l103 lab=en_b_lv}
C {lab_pin.sym} 980 400 0 0 {name=l104 lab=en}
C {lab_pin.sym} 1020 370 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1020 400 0 1 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=mnl1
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
C {lab_pin.sym} 1220 370 0 1 {name=l107 lab=enq_b}
C {lab_pin.sym} 1180 400 0 0 {name=l108 lab=en}
C {lab_pin.sym} 1220 430 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 400 0 0 {name=mnl2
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
C {lab_pin.sym} 1420 370 0 1 {name=l111 lab=enq}
C {lab_pin.sym} 1380 400 0 0 {name=l112 lab=en_b_lv}
C {lab_pin.sym} 1420 430 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1420 400 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=mpl1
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
C {lab_pin.sym} 20 630 0 1 {name=l115 lab=enq_b}
C {lab_pin.sym} -20 600 0 0 {name=l116 lab=enq}
C {lab_pin.sym} 20 570 0 1 {name=l117 lab=vddio}
C {lab_pin.sym} 20 600 0 1 {name=l118 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 600 0 0 {name=mpl2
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
C {lab_pin.sym} 220 630 0 1 {name=l119 lab=enq}
C {lab_pin.sym} 180 600 0 0 {name=l120 lab=enq_b}
C {lab_pin.sym} 220 570 0 1 {name=l121 lab=vddio}
C {lab_pin.sym} 220 600 0 1 {name=l122 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=mnf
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
C {lab_pin.sym} 420 570 0 1 {name=l123 lab=enq}
C {lab_pin.sym} 380 600 0 0 {name=l124 lab=vdd_ok_b}
C {lab_pin.sym} 420 630 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 600 0 0 {name=mneb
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
C {lab_pin.sym} 620 570 0 1 {name=l127 lab=en_io_b}
C {lab_pin.sym} 580 600 0 0 {name=l128 lab=enq}
C {lab_pin.sym} 620 630 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 600 0 0 {name=mpeb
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
C {lab_pin.sym} 820 630 0 1 {name=l131 lab=en_io_b}
C {lab_pin.sym} 780 600 0 0 {name=l132 lab=enq}
C {lab_pin.sym} 820 570 0 1 {name=l133 lab=vddio}
C {lab_pin.sym} 820 600 0 1 {name=l134 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 600 0 0 {name=mnen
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
C {lab_pin.sym} 1020 570 0 1 {name=l135 lab=en_io}
C {lab_pin.sym} 980 600 0 0 {name=l136 lab=en_io_b}
C {lab_pin.sym} 1020 630 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 600 0 0 {name=mpen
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
C {lab_pin.sym} 1220 630 0 1 {name=l139 lab=en_io}
C {lab_pin.sym} 1180 600 0 0 {name=l140 lab=en_io_b}
C {lab_pin.sym} 1220 570 0 1 {name=l141 lab=vddio}
C {lab_pin.sym} 1220 600 0 1 {name=l142 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 600 0 0 {name=mpw1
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
C {lab_pin.sym} 1420 630 0 1 {name=l143 lab=vw1}
C {lab_pin.sym} 1380 600 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 1420 570 0 1 {name=l145 lab=vddio}
C {lab_pin.sym} 1420 600 0 1 {name=l146 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=mpw2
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
C {lab_pin.sym} 20 830 0 1 {name=l147 lab=vw2}
C {lab_pin.sym} -20 800 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 20 770 0 1 {name=l149 lab=vw1}
C {lab_pin.sym} 20 800 0 1 {name=l150 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 800 0 0 {name=mpw3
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
C {lab_pin.sym} 220 830 0 1 {name=l151 lab=vx}
C {lab_pin.sym} 180 800 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 220 770 0 1 {name=l153 lab=vw2}
C {lab_pin.sym} 220 800 0 1 {name=l154 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 800 0 0 {name=mnv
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
C {lab_pin.sym} 420 770 0 1 {name=l155 lab=vx}
C {lab_pin.sym} 380 800 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 420 830 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 800 0 0 {name=mcvx
L=4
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
C {lab_pin.sym} 620 830 0 1 {name=l159 lab=vddio}
C {lab_pin.sym} 580 800 0 0 {name=l160 lab=vx}
C {lab_pin.sym} 620 770 0 1 {name=l161 lab=vddio}
C {lab_pin.sym} 620 800 0 1 {name=l162 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 800 0 0 {name=mnvo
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
C {lab_pin.sym} 820 770 0 1 {name=l163 lab=vdd_ok}
C {lab_pin.sym} 780 800 0 0 {name=l164 lab=vx}
C {lab_pin.sym} 820 830 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 800 0 0 {name=mpvo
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
C {lab_pin.sym} 1020 830 0 1 {name=l167 lab=vdd_ok}
C {lab_pin.sym} 980 800 0 0 {name=l168 lab=vx}
C {lab_pin.sym} 1020 770 0 1 {name=l169 lab=vddio}
C {lab_pin.sym} 1020 800 0 1 {name=l170 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 800 0 0 {name=mnvb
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
C {lab_pin.sym} 1220 770 0 1 {name=l171 lab=vdd_ok_b}
C {lab_pin.sym} 1180 800 0 0 {name=l172 lab=vdd_ok}
C {lab_pin.sym} 1220 830 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l174 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 800 0 0 {name=mpvb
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
C {lab_pin.sym} 1420 830 0 1 {name=l175 lab=vdd_ok_b}
C {lab_pin.sym} 1380 800 0 0 {name=l176 lab=vdd_ok}
C {lab_pin.sym} 1420 770 0 1 {name=l177 lab=vddio}
C {lab_pin.sym} 1420 800 0 1 {name=l178 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1000 0 0 {name=mpx
L=10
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
C {lab_pin.sym} 20 1030 0 1 {name=l179 lab=xr}
C {lab_pin.sym} -20 1000 0 0 {name=l180 lab=vbp}
C {lab_pin.sym} 20 970 0 1 {name=l181 lab=vddio}
C {lab_pin.sym} 20 1000 0 1 {name=l182 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1000 0 0 {name=mnx
L=8
W=1
nf=1
mult=10
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 970 0 1 {name=l183 lab=xr}
C {lab_pin.sym} 180 1000 0 0 {name=l184 lab=xr}
C {lab_pin.sym} 220 1030 0 1 {name=l185 lab=ax}
C {lab_pin.sym} 220 1000 0 1 {name=l186 lab=vss}
C {bias_r1.sym} 1000 1800 0 0 {name=xrd
}
C {lab_pin.sym} 920 1710 0 0 {name=l187 lab=ax}
C {lab_pin.sym} 920 1730 0 0 {name=l188 lab=qx}
C {lab_pin.sym} 920 1750 0 0 {name=l189 lab=tio[0]}
C {lab_pin.sym} 920 1770 0 0 {name=l400 lab=tio[1]}
C {lab_pin.sym} 920 1790 0 0 {name=l401 lab=tio[2]}
C {lab_pin.sym} 920 1810 0 0 {name=l402 lab=tio[3]}
C {lab_pin.sym} 920 1830 0 0 {name=l403 lab=tio[4]}
C {lab_pin.sym} 920 1850 0 0 {name=l404 lab=tio[5]}
C {lab_pin.sym} 920 1870 0 0 {name=l405 lab=vddio}
C {lab_pin.sym} 920 1890 0 0 {name=l406 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 600 1000 0 0 {name=qx
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 620 970 0 1 {name=l190 lab=qx}
C {lab_pin.sym} 580 1000 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 620 1030 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1000 0 0 {name=mnx2
L=8
W=1
nf=1
mult=10
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 820 970 0 1 {name=l193 lab=zr}
C {lab_pin.sym} 780 1000 0 0 {name=l194 lab=xr}
C {lab_pin.sym} 820 1030 0 1 {name=l195 lab=ax}
C {lab_pin.sym} 820 1000 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1000 0 0 {name=mpz
L=10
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
C {lab_pin.sym} 1020 1030 0 1 {name=l197 lab=zr}
C {lab_pin.sym} 980 1000 0 0 {name=l198 lab=zr}
C {lab_pin.sym} 1020 970 0 1 {name=l199 lab=vddio}
C {lab_pin.sym} 1020 1000 0 1 {name=l200 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1000 0 0 {name=mpz2
L=10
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
C {lab_pin.sym} 1220 1030 0 1 {name=l201 lab=supply_ok}
C {lab_pin.sym} 1180 1000 0 0 {name=l202 lab=zr}
C {lab_pin.sym} 1220 970 0 1 {name=l203 lab=vddio}
C {lab_pin.sym} 1220 1000 0 1 {name=l204 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1000 0 0 {name=mns
L=10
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
C {lab_pin.sym} 1420 970 0 1 {name=l205 lab=supply_ok}
C {lab_pin.sym} 1380 1000 0 0 {name=l206 lab=vcn}
C {lab_pin.sym} 1420 1030 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1420 1000 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=mng1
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
C {lab_pin.sym} 20 1170 0 1 {name=l209 lab=raw_b}
C {lab_pin.sym} -20 1200 0 0 {name=l210 lab=en_io}
C {lab_pin.sym} 20 1230 0 1 {name=l211 lab=g1}
C {lab_pin.sym} 20 1200 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1200 0 0 {name=mng2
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
C {lab_pin.sym} 220 1170 0 1 {name=l213 lab=g1}
C {lab_pin.sym} 180 1200 0 0 {name=l214 lab=vdd_ok}
C {lab_pin.sym} 220 1230 0 1 {name=l215 lab=g2}
C {lab_pin.sym} 220 1200 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1200 0 0 {name=mng3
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
C {lab_pin.sym} 420 1170 0 1 {name=l217 lab=g2}
C {lab_pin.sym} 380 1200 0 0 {name=l218 lab=supply_ok}
C {lab_pin.sym} 420 1230 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1200 0 0 {name=mpg1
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
C {lab_pin.sym} 620 1230 0 1 {name=l221 lab=raw_b}
C {lab_pin.sym} 580 1200 0 0 {name=l222 lab=en_io}
C {lab_pin.sym} 620 1170 0 1 {name=l223 lab=vddio}
C {lab_pin.sym} 620 1200 0 1 {name=l224 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1200 0 0 {name=mpg2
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
C {lab_pin.sym} 820 1230 0 1 {name=l225 lab=raw_b}
C {lab_pin.sym} 780 1200 0 0 {name=l226 lab=vdd_ok}
C {lab_pin.sym} 820 1170 0 1 {name=l227 lab=vddio}
C {lab_pin.sym} 820 1200 0 1 {name=l228 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1200 0 0 {name=mpg3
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
C {lab_pin.sym} 1020 1230 0 1 {name=l229 lab=raw_b}
C {lab_pin.sym} 980 1200 0 0 {name=l230 lab=supply_ok}
C {lab_pin.sym} 1020 1170 0 1 {name=l231 lab=vddio}
C {lab_pin.sym} 1020 1200 0 1 {name=l232 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1200 0 0 {name=mpd
L=10
W=0.5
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
C {lab_pin.sym} 1220 1230 0 1 {name=l233 lab=dly}
C {lab_pin.sym} 1180 1200 0 0 {name=l234 lab=vbp}
C {lab_pin.sym} 1220 1170 0 1 {name=l235 lab=vddio}
C {lab_pin.sym} 1220 1200 0 1 {name=l236 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1200 0 0 {name=mnd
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
C {lab_pin.sym} 1420 1170 0 1 {name=l237 lab=dly}
C {lab_pin.sym} 1380 1200 0 0 {name=l238 lab=raw_b}
C {lab_pin.sym} 1420 1230 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1420 1200 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1400 0 0 {name=mcap
L=8
W=8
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
C {lab_pin.sym} 20 1370 0 1 {name=l241 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l242 lab=dly}
C {lab_pin.sym} 20 1430 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1400 0 0 {name=mnt
L=2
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
C {lab_pin.sym} 220 1370 0 1 {name=l245 lab=pg_b}
C {lab_pin.sym} 180 1400 0 0 {name=l246 lab=dly}
C {lab_pin.sym} 220 1430 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 220 1400 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1400 0 0 {name=mpt
L=2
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
C {lab_pin.sym} 420 1430 0 1 {name=l249 lab=pg_b}
C {lab_pin.sym} 380 1400 0 0 {name=l250 lab=dly}
C {lab_pin.sym} 420 1370 0 1 {name=l251 lab=vddio}
C {lab_pin.sym} 420 1400 0 1 {name=l252 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1400 0 0 {name=mno1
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
C {lab_pin.sym} 620 1370 0 1 {name=l253 lab=pgood}
C {lab_pin.sym} 580 1400 0 0 {name=l254 lab=pg_b}
C {lab_pin.sym} 620 1430 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 620 1400 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1400 0 0 {name=mno2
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
C {lab_pin.sym} 820 1370 0 1 {name=l257 lab=pgood}
C {lab_pin.sym} 780 1400 0 0 {name=l258 lab=raw_b}
C {lab_pin.sym} 820 1430 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 820 1400 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1400 0 0 {name=mpo1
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
C {lab_pin.sym} 1020 1430 0 1 {name=l261 lab=po1}
C {lab_pin.sym} 980 1400 0 0 {name=l262 lab=pg_b}
C {lab_pin.sym} 1020 1370 0 1 {name=l263 lab=vddio}
C {lab_pin.sym} 1020 1400 0 1 {name=l264 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1400 0 0 {name=mpo2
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
C {lab_pin.sym} 1220 1430 0 1 {name=l265 lab=pgood}
C {lab_pin.sym} 1180 1400 0 0 {name=l266 lab=raw_b}
C {lab_pin.sym} 1220 1370 0 1 {name=l267 lab=po1}
C {lab_pin.sym} 1220 1400 0 1 {name=l268 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1400 0 0 {name=mnld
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
C {lab_pin.sym} 1420 1370 0 1 {name=l269 lab=pgood_b_lv}
C {lab_pin.sym} 1380 1400 0 0 {name=l270 lab=pgood}
C {lab_pin.sym} 1420 1430 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 1420 1400 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1600 0 0 {name=mpld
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
C {lab_pin.sym} 20 1630 0 1 {name=l273 lab=pgood_b_lv}
C {lab_pin.sym} -20 1600 0 0 {name=l274 lab=pgood}
C {lab_pin.sym} 20 1570 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l276 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1600 0 0 {name=mnlo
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
C {lab_pin.sym} 220 1570 0 1 {name=l277 lab=pgood_lv}
C {lab_pin.sym} 180 1600 0 0 {name=l278 lab=pgood_b_lv}
C {lab_pin.sym} 220 1630 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 220 1600 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1600 0 0 {name=mplo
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
C {lab_pin.sym} 420 1630 0 1 {name=l281 lab=pgood_lv}
C {lab_pin.sym} 380 1600 0 0 {name=l282 lab=pgood_b_lv}
C {lab_pin.sym} 420 1570 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 420 1600 0 1 {name=l284 lab=vdd}
C {ipin.sym} -400 -580 0 0 {name=p1 lab=en}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=tio[5:0]}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=ibias_det}
C {opin.sym} -400 -520 0 0 {name=p4 lab=pgood}
C {opin.sym} -400 -500 0 0 {name=p5 lab=pgood_lv}
C {opin.sym} -400 -480 0 0 {name=p6 lab=vdd_ok}
C {iopin.sym} -400 -460 0 0 {name=p7 lab=vddio}
C {iopin.sym} -400 -440 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p9 lab=vss}
