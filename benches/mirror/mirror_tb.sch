v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -700 0 0 0 {name=vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -700 -30 0 0 {name=l1 lab=vdd}
C {gnd.sym} -700 30 0 0 {name=l2 lab=0}
C {vsource.sym} -600 0 0 0 {name=vddio value="\{vddio\}" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l3 lab=vddio}
C {gnd.sym} -600 30 0 0 {name=l4 lab=0}
C {vsource.sym} -500 0 0 0 {name=vhead value=0 savecurrent=false}
C {lab_pin.sym} -500 -30 0 0 {name=l5 lab=head}
C {gnd.sym} -500 30 0 0 {name=l6 lab=0}
C {cascode_mirror_small.sym} 0 0 0 0 {name=xsmall}
C {lab_pin.sym} -80 -30 0 0 {name=l7 lab=iref_small}
C {lab_pin.sym} -80 -10 0 0 {name=l8 lab=vcasc_small}
C {lab_pin.sym} -80 10 0 0 {name=l9 lab=iout_small}
C {lab_pin.sym} -80 30 0 0 {name=l10 lab=vddio}
C {isource.sym} -250 -150 0 0 {name=iref_small value="\{ref_small\}"}
C {lab_pin.sym} -250 -180 0 0 {name=l11 lab=iref_small}
C {gnd.sym} -250 -120 0 0 {name=l12 lab=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -120 -250 0 0 {name=mcasc_small
L=8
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
C {lab_pin.sym} -140 -250 0 0 {name=l13 lab=vcasc_small}
C {lab_pin.sym} -100 -280 0 0 {name=l14 lab=vddio}
C {lab_pin.sym} -100 -250 0 0 {name=l15 lab=vddio}
C {lab_pin.sym} -100 -220 0 0 {name=l16 lab=vcasc_small}
C {isource.sym} -50 -150 0 0 {name=icasc_small value="\{ref_small\}"}
C {lab_pin.sym} -50 -180 0 0 {name=l17 lab=vcasc_small}
C {gnd.sym} -50 -120 0 0 {name=l18 lab=0}
C {vcvs.sym} -250 150 0 0 {name=edrive_small value=1}
C {lab_pin.sym} -250 120 0 0 {name=l19 lab=drive_small}
C {gnd.sym} -250 180 0 0 {name=l20 lab=0}
C {lab_pin.sym} -290 130 0 0 {name=l21 lab=vddio}
C {lab_pin.sym} -290 170 0 0 {name=l22 lab=head}
C {vsource.sym} -100 150 0 0 {name=vout_small value=0 savecurrent=false}
C {lab_pin.sym} -100 120 0 0 {name=l23 lab=iout_small}
C {lab_pin.sym} -100 180 0 0 {name=l24 lab=drive_small}
C {cascode_mirror_large.sym} 500 0 0 0 {name=xlarge}
C {lab_pin.sym} 420 -30 0 0 {name=l25 lab=iref_large}
C {lab_pin.sym} 420 -10 0 0 {name=l26 lab=vcasc_large}
C {lab_pin.sym} 420 10 0 0 {name=l27 lab=iout_large}
C {gnd.sym} 420 30 0 0 {name=l28 lab=0}
C {isource.sym} 250 -150 0 0 {name=iref_large value="\{ref_large\}"}
C {lab_pin.sym} 250 -180 0 0 {name=l29 lab=vddio}
C {lab_pin.sym} 250 -120 0 0 {name=l30 lab=iref_large}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 -250 0 0 {name=mcasc_large
L=3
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
C {lab_pin.sym} 360 -250 0 0 {name=l31 lab=vcasc_large}
C {lab_pin.sym} 400 -280 0 0 {name=l32 lab=vcasc_large}
C {gnd.sym} 400 -250 0 0 {name=l33 lab=0}
C {gnd.sym} 400 -220 0 0 {name=l34 lab=0}
C {isource.sym} 450 -150 0 0 {name=icasc_large value="\{ref_large / 2\}"}
C {lab_pin.sym} 450 -180 0 0 {name=l35 lab=vddio}
C {lab_pin.sym} 450 -120 0 0 {name=l36 lab=vcasc_large}
C {vsource.sym} 400 150 0 0 {name=vout_large value=0 savecurrent=false}
C {lab_pin.sym} 400 120 0 0 {name=l37 lab=head}
C {lab_pin.sym} 400 180 0 0 {name=l38 lab=iout_large}
C {code_shown.sym} -700 -350 0 0 {name=control only_toplevel=true value=".include benches/mirror/mirror.control"}
