v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=M1
L=2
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 60 0 0 {name=M2
L=4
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -60 0 0 {name=M3[3:0]
L=2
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 60 0 0 {name=M4[3:0]
L=4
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -60 0 0 {name=M5[1:0]
L=2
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 60 0 0 {name=M6[1:0]
L=4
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=x}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=vddio}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=vddio}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=iref}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=vcasc}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=x}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=vddio}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=no}
C {lab_pin.sym} 180 -60 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 220 -90 0 0 {name=l11 lab=vddio}
C {lab_pin.sym} 220 -60 0 0 {name=l12 lab=vddio}
C {lab_pin.sym} 220 90 0 0 {name=l13 lab=iout}
C {lab_pin.sym} 180 60 0 0 {name=l14 lab=vcasc}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=no}
C {lab_pin.sym} 220 60 0 0 {name=l16 lab=vddio}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=vddio}
C {lab_pin.sym} 380 -60 0 0 {name=l18 lab=vddio}
C {lab_pin.sym} 420 -90 0 0 {name=l19 lab=vddio}
C {lab_pin.sym} 420 -60 0 0 {name=l20 lab=vddio}
C {lab_pin.sym} 420 90 0 0 {name=l21 lab=vddio}
C {lab_pin.sym} 380 60 0 0 {name=l22 lab=vddio}
C {lab_pin.sym} 420 30 0 0 {name=l23 lab=vddio}
C {lab_pin.sym} 420 60 0 0 {name=l24 lab=vddio}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=iref}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=vcasc}
C {iopin.sym} 600 -100 0 0 {name=p2 lab=iout}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=vddio}
