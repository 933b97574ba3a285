v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=M1
L=0.5
W=40
nf=8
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=M2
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
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=out}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 90 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=out}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 -90 0 0 {name=l7 lab=vddio}
C {lab_pin.sym} 20 -60 0 0 {name=l8 lab=vddio}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=in}
C {opin.sym} 200 -100 0 0 {name=p3 lab=out}
C {iopin.sym} -200 -40 0 0 {name=p4 lab=vddio}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=vss}
