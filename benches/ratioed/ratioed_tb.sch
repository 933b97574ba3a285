v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ratioed_inverter_small.sym} 0 0 0 0 {name=xsmall_fast}
C {lab_pin.sym} -80 -40 0 1 {name=l1 sig_type=std_logic lab=in_fast}
C {lab_pin.sym} -80 -20 0 1 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -80 0 0 1 {name=l3 sig_type=std_logic lab=det_small_fast}
C {lab_pin.sym} -80 20 0 1 {name=l4 sig_type=std_logic lab=vddio}
C {gnd.sym} -80 40 0 0 {name=l5 lab=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -40 0 0 {name=mp_small_fast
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 180 -40 0 1 {name=l6 sig_type=std_logic lab=det_small_fast}
C {lab_pin.sym} 220 -10 0 0 {name=l7 sig_type=std_logic lab=ld_small_fast}
C {lab_pin.sym} 220 -70 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -40 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 40 0 0 {name=mn_small_fast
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
C {lab_pin.sym} 180 40 0 1 {name=l10 sig_type=std_logic lab=det_small_fast}
C {lab_pin.sym} 220 10 0 0 {name=l11 sig_type=std_logic lab=ld_small_fast}
C {gnd.sym} 220 70 0 0 {name=l12 lab=0}
C {gnd.sym} 220 40 0 0 {name=l13 lab=0}
C {ratioed_inverter_large.sym} 600 0 0 0 {name=xlarge_fast}
C {lab_pin.sym} 520 -30 0 1 {name=l14 sig_type=std_logic lab=in_fast}
C {lab_pin.sym} 520 -10 0 1 {name=l15 sig_type=std_logic lab=det_large_fast}
C {lab_pin.sym} 520 10 0 1 {name=l16 sig_type=std_logic lab=vddio}
C {gnd.sym} 520 30 0 0 {name=l17 lab=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -40 0 0 {name=mp_large_fast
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 780 -40 0 1 {name=l18 sig_type=std_logic lab=det_large_fast}
C {lab_pin.sym} 820 -10 0 0 {name=l19 sig_type=std_logic lab=ld_large_fast}
C {lab_pin.sym} 820 -70 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -40 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 40 0 0 {name=mn_large_fast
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
C {lab_pin.sym} 780 40 0 1 {name=l22 sig_type=std_logic lab=det_large_fast}
C {lab_pin.sym} 820 10 0 0 {name=l23 sig_type=std_logic lab=ld_large_fast}
C {gnd.sym} 820 70 0 0 {name=l24 lab=0}
C {gnd.sym} 820 40 0 0 {name=l25 lab=0}
C {ratioed_inverter_small.sym} 0 300 0 0 {name=xsmall_slow}
C {lab_pin.sym} -80 260 0 1 {name=l26 sig_type=std_logic lab=in_slow}
C {lab_pin.sym} -80 280 0 1 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -80 300 0 1 {name=l28 sig_type=std_logic lab=det_small_slow}
C {lab_pin.sym} -80 320 0 1 {name=l29 sig_type=std_logic lab=vddio}
C {gnd.sym} -80 340 0 0 {name=l30 lab=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 260 0 0 {name=mp_small_slow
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 180 260 0 1 {name=l31 sig_type=std_logic lab=det_small_slow}
C {lab_pin.sym} 220 290 0 0 {name=l32 sig_type=std_logic lab=ld_small_slow}
C {lab_pin.sym} 220 230 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 260 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 340 0 0 {name=mn_small_slow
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
C {lab_pin.sym} 180 340 0 1 {name=l35 sig_type=std_logic lab=det_small_slow}
C {lab_pin.sym} 220 310 0 0 {name=l36 sig_type=std_logic lab=ld_small_slow}
C {gnd.sym} 220 370 0 0 {name=l37 lab=0}
C {gnd.sym} 220 340 0 0 {name=l38 lab=0}
C {ratioed_inverter_large.sym} 600 300 0 0 {name=xlarge_slow}
C {lab_pin.sym} 520 270 0 1 {name=l39 sig_type=std_logic lab=in_slow}
C {lab_pin.sym} 520 290 0 1 {name=l40 sig_type=std_logic lab=det_large_slow}
C {lab_pin.sym} 520 310 0 1 {name=l41 sig_type=std_logic lab=vddio}
C {gnd.sym} 520 330 0 0 {name=l42 lab=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 260 0 0 {name=mp_large_slow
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 780 260 0 1 {name=l43 sig_type=std_logic lab=det_large_slow}
C {lab_pin.sym} 820 290 0 0 {name=l44 sig_type=std_logic lab=ld_large_slow}
C {lab_pin.sym} 820 230 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 260 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 340 0 0 {name=mn_large_slow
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
C {lab_pin.sym} 780 340 0 1 {name=l47 sig_type=std_logic lab=det_large_slow}
C {lab_pin.sym} 820 310 0 0 {name=l48 sig_type=std_logic lab=ld_large_slow}
C {gnd.sym} 820 370 0 0 {name=l49 lab=0}
C {gnd.sym} 820 340 0 0 {name=l50 lab=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 0 0 0 {name=mp_bias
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -320 0 0 1 {name=l51 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -280 30 0 0 {name=l52 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -280 -30 0 0 {name=l53 sig_type=std_logic lab=vddio}
C {lab_pin.sym} -280 0 0 0 {name=l54 sig_type=std_logic lab=vddio}
C {isource.sym} -280 100 0 0 {name=ibias value=4u}
C {lab_pin.sym} -280 70 0 0 {name=l55 sig_type=std_logic lab=vbp}
C {gnd.sym} -280 130 0 0 {name=l56 lab=0}
C {vsource.sym} -700 0 0 0 {name=vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -700 -30 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {gnd.sym} -700 30 0 0 {name=l58 lab=0}
C {vsource.sym} -550 0 0 0 {name=vddio value="\{vddio\}" savecurrent=false}
C {lab_pin.sym} -550 -30 0 0 {name=l59 sig_type=std_logic lab=vddio}
C {gnd.sym} -550 30 0 0 {name=l60 lab=0}
C {vsource.sym} -700 300 0 0 {name=vfast value="pwl(0 \{vddio\} 2e-9 \{vddio\} \{2e-9 + (vddio + 0.7) / 0.8e9\} -0.7)" savecurrent=false}
C {lab_pin.sym} -700 270 0 0 {name=l61 sig_type=std_logic lab=in_fast}
C {gnd.sym} -700 330 0 0 {name=l62 lab=0}
C {vsource.sym} -550 300 0 0 {name=vslow value="pwl(0 \{vddio\} 2e-9 \{vddio\} \{2e-9 + (vddio + 0.7) / 0.165e9\} -0.7)" savecurrent=false}
C {lab_pin.sym} -550 270 0 0 {name=l63 sig_type=std_logic lab=in_slow}
C {gnd.sym} -550 330 0 0 {name=l64 lab=0}
C {code_shown.sym} -700 -250 0 0 {name=control only_toplevel=true value=".include benches/ratioed/ratioed.control"}
