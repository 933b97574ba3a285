v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -900 0 0 0 {name=vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -900 -30 0 0 {name=l1 lab=vdd}
C {gnd.sym} -900 30 0 0 {name=l2 lab=0}
C {vsource.sym} -800 0 0 0 {name=vddio value="\{vddio\}" savecurrent=false}
C {lab_pin.sym} -800 -30 0 0 {name=l3 lab=vddio}
C {gnd.sym} -800 30 0 0 {name=l4 lab=0}
C {vsource.sym} -700 0 0 0 {name=vcode value=0 savecurrent=false}
C {lab_pin.sym} -700 -30 0 0 {name=l5 lab=code}
C {gnd.sym} -700 30 0 0 {name=l6 lab=0}
C {vsource_arith.sym} -600 0 0 0 {name=ec0 VOL="V(vdd) * (floor((V(code) + 0.5) / 1) - 2 * floor((V(code) + 0.5) / 2))"}
C {lab_pin.sym} -600 -30 0 0 {name=l7 lab=c[0]}
C {gnd.sym} -600 30 0 0 {name=l8 lab=0}
C {vsource_arith.sym} -500 0 0 0 {name=ec1 VOL="V(vdd) * (floor((V(code) + 0.5) / 2) - 2 * floor((V(code) + 0.5) / 4))"}
C {lab_pin.sym} -500 -30 0 0 {name=l9 lab=c[1]}
C {gnd.sym} -500 30 0 0 {name=l10 lab=0}
C {vsource_arith.sym} -400 0 0 0 {name=ec2 VOL="V(vdd) * (floor((V(code) + 0.5) / 4) - 2 * floor((V(code) + 0.5) / 8))"}
C {lab_pin.sym} -400 -30 0 0 {name=l11 lab=c[2]}
C {gnd.sym} -400 30 0 0 {name=l12 lab=0}
C {vsource_arith.sym} -300 0 0 0 {name=ec3 VOL="V(vdd) * (floor((V(code) + 0.5) / 8) - 2 * floor((V(code) + 0.5) / 16))"}
C {lab_pin.sym} -300 -30 0 0 {name=l13 lab=c[3]}
C {gnd.sym} -300 30 0 0 {name=l14 lab=0}
C {vsource_arith.sym} -200 0 0 0 {name=ec4 VOL="V(vdd) * (floor((V(code) + 0.5) / 16) - 2 * floor((V(code) + 0.5) / 32))"}
C {lab_pin.sym} -200 -30 0 0 {name=l15 lab=c[4]}
C {gnd.sym} -200 30 0 0 {name=l16 lab=0}
C {vsource_arith.sym} -100 0 0 0 {name=ec5 VOL="V(vdd) * (floor((V(code) + 0.5) / 32) - 2 * floor((V(code) + 0.5) / 64))"}
C {lab_pin.sym} -100 -30 0 0 {name=l17 lab=c[5]}
C {gnd.sym} -100 30 0 0 {name=l18 lab=0}
C {sky130_fd_pr/pfet_01v8.sym} -600 -300 0 0 {name=mpi[5:0]
L=0.15
W=2
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -620 -300 0 0 {name=l19 lab=c[5:0]}
C {lab_pin.sym} -580 -330 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} -580 -300 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -580 -270 0 0 {name=l22 lab=cb[5:0]}
C {sky130_fd_pr/nfet_01v8.sym} -600 -200 0 0 {name=mni[5:0]
L=0.15
W=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -620 -200 0 0 {name=l23 lab=c[5:0]}
C {lab_pin.sym} -580 -230 0 0 {name=l24 lab=cb[5:0]}
C {gnd.sym} -580 -200 0 0 {name=l25 lab=0}
C {gnd.sym} -580 -170 0 0 {name=l26 lab=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -300 0 0 {name=mpl[5:0]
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
C {lab_pin.sym} -420 -300 0 0 {name=l27 lab=t[5:0]}
C {lab_pin.sym} -380 -330 0 0 {name=l28 lab=vddio}
C {lab_pin.sym} -380 -300 0 0 {name=l29 lab=vddio}
C {lab_pin.sym} -380 -270 0 0 {name=l30 lab=tn[5:0]}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -300 0 0 {name=mpr[5:0]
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
C {lab_pin.sym} -220 -300 0 0 {name=l31 lab=tn[5:0]}
C {lab_pin.sym} -180 -330 0 0 {name=l32 lab=vddio}
C {lab_pin.sym} -180 -300 0 0 {name=l33 lab=vddio}
C {lab_pin.sym} -180 -270 0 0 {name=l34 lab=t[5:0]}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 -200 0 0 {name=mnl[5:0]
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
C {lab_pin.sym} -420 -200 0 0 {name=l35 lab=c[5:0]}
C {lab_pin.sym} -380 -230 0 0 {name=l36 lab=tn[5:0]}
C {gnd.sym} -380 -200 0 0 {name=l37 lab=0}
C {gnd.sym} -380 -170 0 0 {name=l38 lab=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -200 0 0 {name=mnr[5:0]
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
C {lab_pin.sym} -220 -200 0 0 {name=l39 lab=cb[5:0]}
C {lab_pin.sym} -180 -230 0 0 {name=l40 lab=t[5:0]}
C {gnd.sym} -180 -200 0 0 {name=l41 lab=0}
C {gnd.sym} -180 -170 0 0 {name=l42 lab=0}
C {trim_string_small.sym} -500 300 0 0 {name=xsmall_low}
C {lab_pin.sym} -580 210 0 0 {name=l43 lab=a_small_low}
C {gnd.sym} -580 230 0 0 {name=l44 lab=0}
C {lab_pin.sym} -580 250 0 0 {name=l45 lab=t[0]}
C {lab_pin.sym} -580 270 0 0 {name=l46 lab=t[1]}
C {lab_pin.sym} -580 290 0 0 {name=l47 lab=t[2]}
C {lab_pin.sym} -580 310 0 0 {name=l48 lab=t[3]}
C {lab_pin.sym} -580 330 0 0 {name=l49 lab=t[4]}
C {lab_pin.sym} -580 350 0 0 {name=l50 lab=t[5]}
C {lab_pin.sym} -580 370 0 0 {name=l51 lab=vddio}
C {gnd.sym} -580 390 0 0 {name=l52 lab=0}
C {isource.sym} -650 500 0 0 {name=ismall_low value="\{i_low\}"}
C {gnd.sym} -650 470 0 0 {name=l53 lab=0}
C {lab_pin.sym} -650 530 0 0 {name=l54 lab=a_small_low}
C {trim_string_small.sym} -150 300 0 0 {name=xsmall_high}
C {lab_pin.sym} -230 210 0 0 {name=l55 lab=a_small_high}
C {gnd.sym} -230 230 0 0 {name=l56 lab=0}
C {lab_pin.sym} -230 250 0 0 {name=l57 lab=t[0]}
C {lab_pin.sym} -230 270 0 0 {name=l58 lab=t[1]}
C {lab_pin.sym} -230 290 0 0 {name=l59 lab=t[2]}
C {lab_pin.sym} -230 310 0 0 {name=l60 lab=t[3]}
C {lab_pin.sym} -230 330 0 0 {name=l61 lab=t[4]}
C {lab_pin.sym} -230 350 0 0 {name=l62 lab=t[5]}
C {lab_pin.sym} -230 370 0 0 {name=l63 lab=vddio}
C {gnd.sym} -230 390 0 0 {name=l64 lab=0}
C {isource.sym} -300 500 0 0 {name=ismall_high value="\{i_small_high\}"}
C {gnd.sym} -300 470 0 0 {name=l65 lab=0}
C {lab_pin.sym} -300 530 0 0 {name=l66 lab=a_small_high}
C {trim_string_large.sym} 200 300 0 0 {name=xlarge_low}
C {lab_pin.sym} 120 210 0 0 {name=l67 lab=a_large_low}
C {lab_pin.sym} 120 230 0 0 {name=l68 lab=vddio}
C {lab_pin.sym} 120 250 0 0 {name=l69 lab=t[0]}
C {lab_pin.sym} 120 270 0 0 {name=l70 lab=t[1]}
C {lab_pin.sym} 120 290 0 0 {name=l71 lab=t[2]}
C {lab_pin.sym} 120 310 0 0 {name=l72 lab=t[3]}
C {lab_pin.sym} 120 330 0 0 {name=l73 lab=t[4]}
C {lab_pin.sym} 120 350 0 0 {name=l74 lab=t[5]}
C {lab_pin.sym} 120 370 0 0 {name=l75 lab=vddio}
C {gnd.sym} 120 390 0 0 {name=l76 lab=0}
C {isource.sym} 50 500 0 0 {name=ilarge_low value="\{i_low\}"}
C {lab_pin.sym} 50 470 0 0 {name=l77 lab=a_large_low}
C {gnd.sym} 50 530 0 0 {name=l78 lab=0}
C {trim_string_large.sym} 550 300 0 0 {name=xlarge_high}
C {lab_pin.sym} 470 210 0 0 {name=l79 lab=a_large_high}
C {lab_pin.sym} 470 230 0 0 {name=l80 lab=vddio}
C {lab_pin.sym} 470 250 0 0 {name=l81 lab=t[0]}
C {lab_pin.sym} 470 270 0 0 {name=l82 lab=t[1]}
C {lab_pin.sym} 470 290 0 0 {name=l83 lab=t[2]}
C {lab_pin.sym} 470 310 0 0 {name=l84 lab=t[3]}
C {lab_pin.sym} 470 330 0 0 {name=l85 lab=t[4]}
C {lab_pin.sym} 470 350 0 0 {name=l86 lab=t[5]}
C {lab_pin.sym} 470 370 0 0 {name=l87 lab=vddio}
C {gnd.sym} 470 390 0 0 {name=l88 lab=0}
C {isource.sym} 400 500 0 0 {name=ilarge_high value="\{i_large_high\}"}
C {lab_pin.sym} 400 470 0 0 {name=l89 lab=a_large_high}
C {gnd.sym} 400 530 0 0 {name=l90 lab=0}
C {code_shown.sym} -900 -500 0 0 {name=control only_toplevel=true value=".include benches/trim/trim.control"}
