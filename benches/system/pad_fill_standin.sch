v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Legs held off. Each pad-facing switch carries 10 mA at ss_cold_low with 0.5 V across it,
its source 0.6 V from its rail for the cascode and mirror below it and its gate at the far rail.} -300 -260 0 0 0.3 0.3 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=padp}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=padn}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=vddio}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=mp_padp
L=0.5
W=280
nf=20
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
C {lab_pin.sym} -20 -60 0 0 {name=l1 sig_type=std_logic lab=vddio}
C {lab_pin.sym} 20 -90 0 1 {name=l2 sig_type=std_logic lab=vddio}
C {lab_pin.sym} 20 -60 0 1 {name=l3 sig_type=std_logic lab=vddio}
C {lab_pin.sym} 20 -30 0 1 {name=l4 sig_type=std_logic lab=padp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=mn_padp
L=0.5
W=80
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
C {lab_pin.sym} -20 60 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l6 sig_type=std_logic lab=padp}
C {lab_pin.sym} 20 60 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -60 0 0 {name=mp_padn
L=0.5
W=280
nf=20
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
C {lab_pin.sym} 280 -60 0 0 {name=l9 sig_type=std_logic lab=vddio}
C {lab_pin.sym} 320 -90 0 1 {name=l10 sig_type=std_logic lab=vddio}
C {lab_pin.sym} 320 -60 0 1 {name=l11 sig_type=std_logic lab=vddio}
C {lab_pin.sym} 320 -30 0 1 {name=l12 sig_type=std_logic lab=padn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 60 0 0 {name=mn_padn
L=0.5
W=80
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
C {lab_pin.sym} 280 60 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 30 0 1 {name=l14 sig_type=std_logic lab=padn}
C {lab_pin.sym} 320 60 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 90 0 1 {name=l16 sig_type=std_logic lab=vss}
