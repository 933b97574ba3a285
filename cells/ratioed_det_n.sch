v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 140 0 0 {name=mn
L=0.5
W=8
nf=2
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
C {lab_pin.sym} 20 110 0 1 {name=l1 lab=x}
C {lab_pin.sym} 20 170 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 140 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 140 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 40 0 0 {name=mc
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
C {lab_pin.sym} 20 10 0 1 {name=l5 lab=out}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=x}
C {lab_pin.sym} -20 40 0 0 {name=l7 lab=vcasc}
C {lab_pin.sym} 20 40 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -80 0 0 {name=mp
L=0.5
W=2
nf=2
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
C {lab_pin.sym} 20 -50 0 1 {name=l9 lab=out}
C {lab_pin.sym} 20 -110 0 1 {name=l10 lab=vddio}
C {lab_pin.sym} -20 -80 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 20 -80 0 1 {name=l12 lab=vddio}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=in}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=vbp}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=vcasc}
C {opin.sym} -300 -40 0 0 {name=p4 lab=out}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=vddio}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vss}
