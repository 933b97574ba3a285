v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CAL SYNCHRONISER} -200 -300 0 0 0.3 0.3 {}
C {sky130_stdcells/and2_1.sym} 0 -200 0 0 {name=xcal_reset VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 -220 0 0 {name=l1 lab=cal}
C {lab_pin.sym} -60 -180 0 0 {name=l2 lab=rst_b}
C {lab_pin.sym} 60 -200 0 1 {name=l3 lab=cal_reset_b}
C {sky130_stdcells/dfrtp_1.sym} 250 -200 0 0 {name=xsync0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 -220 0 0 {name=l4 lab=clk}
C {lab_pin.sym} 160 -200 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 160 -180 0 0 {name=l6 lab=cal_reset_b}
C {lab_pin.sym} 340 -220 0 1 {name=l7 lab=cal_meta}
C {sky130_stdcells/dfrtp_1.sym} 500 -200 0 0 {name=xsync1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 -220 0 0 {name=l8 lab=clk}
C {lab_pin.sym} 410 -200 0 0 {name=l9 lab=cal_meta}
C {lab_pin.sym} 410 -180 0 0 {name=l10 lab=cal_reset_b}
C {lab_pin.sym} 590 -220 0 1 {name=l11 lab=run}
T {SEQUENCE} -200 0 0 0 0.3 0.3 {}
T {trail0 and trail1 carry pre inverted, one and two periods late. pre is set while both are low, and sample while trail0 is high again and trail1 is not.} -200 40 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 0 150 0 0 {name=xpre VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 130 0 0 {name=l12 lab=clk}
C {lab_pin.sym} -90 150 0 0 {name=l13 lab=pre_next}
C {lab_pin.sym} -90 170 0 0 {name=l14 lab=run}
C {lab_pin.sym} 90 130 0 1 {name=l15 lab=pre}
C {sky130_stdcells/inv_1.sym} 250 150 0 0 {name=xtrail_in VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 210 150 0 0 {name=l16 lab=pre}
C {lab_pin.sym} 290 150 0 1 {name=l17 lab=trail_in}
C {sky130_stdcells/dfrtp_1.sym} 500 150 0 0 {name=xtrail0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 130 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 410 150 0 0 {name=l19 lab=trail_in}
C {lab_pin.sym} 410 170 0 0 {name=l20 lab=run}
C {lab_pin.sym} 590 130 0 1 {name=l21 lab=trail0}
C {sky130_stdcells/dfxtp_1.sym} 750 150 0 0 {name=xtrail1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 140 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 660 160 0 0 {name=l23 lab=trail0}
C {lab_pin.sym} 840 140 0 1 {name=l24 lab=trail1}
T {trail1 has no reset. The first clk edge after cal rises clears it, two edges before pre first samples it.} 600 220 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 0 350 0 0 {name=xpre_next VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 330 0 0 {name=l25 lab=trail0}
C {lab_pin.sym} -60 370 0 0 {name=l26 lab=trail1}
C {lab_pin.sym} 60 350 0 1 {name=l27 lab=pre_next}
C {sky130_stdcells/nor3b_1.sym} 250 350 0 0 {name=xsample_next VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 190 310 0 0 {name=l28 lab=pre}
C {lab_pin.sym} 190 350 0 0 {name=l29 lab=trail1}
C {lab_pin.sym} 190 390 0 0 {name=l30 lab=trail0}
C {lab_pin.sym} 310 350 0 1 {name=l31 lab=sample_next}
C {sky130_stdcells/dfrtp_1.sym} 500 350 0 0 {name=xsample VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 330 0 0 {name=l32 lab=clk}
C {lab_pin.sym} 410 350 0 0 {name=l33 lab=sample_next}
C {lab_pin.sym} 410 370 0 0 {name=l34 lab=run}
C {lab_pin.sym} 590 330 0 1 {name=l35 lab=sample}
T {VERDICT} -200 550 0 0 0.3 0.3 {}
T {An SR latch on both outputs of the StrongARM latch. It follows a decision, holds while the latch is reset and is cleared only by rst_b.} -200 590 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3b_1.sym} 0 700 0 0 {name=xslow VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 660 0 0 {name=l36 lab=verdict_ref}
C {lab_pin.sym} -60 700 0 0 {name=l37 lab=slow_b}
C {lab_pin.sym} -60 740 0 0 {name=l38 lab=rst_b}
C {lab_pin.sym} 60 700 0 1 {name=l39 lab=slow}
C {sky130_stdcells/nor2_1.sym} 250 700 0 0 {name=xslow_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 190 680 0 0 {name=l40 lab=verdict}
C {lab_pin.sym} 190 720 0 0 {name=l41 lab=slow}
C {lab_pin.sym} 310 700 0 1 {name=l42 lab=slow_b}
T {LEVEL SHIFTERS} 1200 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=mp_up_in[2:0]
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
C {lab_pin.sym} 1420 -230 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1420 -170 0 1 {name=l60 lab=run_b,sample_b,pre_b}
C {lab_pin.sym} 1380 -200 0 0 {name=l61 lab=run,sample,pre}
C {lab_pin.sym} 1420 -200 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=mn_up_in[2:0]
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
C {lab_pin.sym} 1420 -130 0 1 {name=l63 lab=run_b,sample_b,pre_b}
C {lab_pin.sym} 1420 -70 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1380 -100 0 0 {name=l65 lab=run,sample,pre}
C {lab_pin.sym} 1420 -100 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -200 0 0 {name=mp_up_left[2:0]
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
C {lab_pin.sym} 1620 -230 0 1 {name=l67 lab=vddio}
C {lab_pin.sym} 1620 -170 0 1 {name=l68 lab=run_io_b,sample_io_b,pre_io_b}
C {lab_pin.sym} 1580 -200 0 0 {name=l69 lab=run_io,sample_io,pre_io}
C {lab_pin.sym} 1620 -200 0 1 {name=l70 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -200 0 0 {name=mp_up_right[2:0]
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
C {lab_pin.sym} 1820 -230 0 1 {name=l71 lab=vddio}
C {lab_pin.sym} 1820 -170 0 1 {name=l72 lab=run_io,sample_io,pre_io}
C {lab_pin.sym} 1780 -200 0 0 {name=l73 lab=run_io_b,sample_io_b,pre_io_b}
C {lab_pin.sym} 1820 -200 0 1 {name=l74 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -100 0 0 {name=mn_up_left[2:0]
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
C {lab_pin.sym} 1620 -130 0 1 {name=l75 lab=run_io_b,sample_io_b,pre_io_b}
C {lab_pin.sym} 1620 -70 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1580 -100 0 0 {name=l77 lab=run,sample,pre}
C {lab_pin.sym} 1620 -100 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -100 0 0 {name=mn_up_right[2:0]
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
C {lab_pin.sym} 1820 -130 0 1 {name=l79 lab=run_io,sample_io,pre_io}
C {lab_pin.sym} 1820 -70 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1780 -100 0 0 {name=l81 lab=run_b,sample_b,pre_b}
C {lab_pin.sym} 1820 -100 0 1 {name=l82 lab=vss}
T {vdd_ok low holds run_io, sample_io and pre_io low} 2000 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -200 0 0 {name=mn_force[2:0]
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
C {lab_pin.sym} 2220 -230 0 1 {name=l194 lab=run_io,sample_io,pre_io}
C {lab_pin.sym} 2220 -170 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 2180 -200 0 0 {name=l196 lab=vdd_ok_b}
C {lab_pin.sym} 2220 -200 0 1 {name=l197 lab=vss}
T {VDD_OK INVERTER} 2900 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -200 0 0 {name=mp_ok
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
C {lab_pin.sym} 3020 -230 0 1 {name=l198 lab=vddio}
C {lab_pin.sym} 3020 -170 0 1 {name=l199 lab=vdd_ok_b}
C {lab_pin.sym} 2980 -200 0 0 {name=l200 lab=vdd_ok}
C {lab_pin.sym} 3020 -200 0 1 {name=l201 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -100 0 0 {name=mn_ok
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
C {lab_pin.sym} 3020 -130 0 1 {name=l202 lab=vdd_ok_b}
C {lab_pin.sym} 3020 -70 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2980 -100 0 0 {name=l204 lab=vdd_ok}
C {lab_pin.sym} 3020 -100 0 1 {name=l205 lab=vss}
T {Both timed edges are pulled down by a shifter NMOS and then inverted once, so release and strobe lag clk alike.} 1200 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 100 0 0 {name=mp_release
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
C {lab_pin.sym} 1420 70 0 1 {name=l83 lab=vddio}
C {lab_pin.sym} 1420 130 0 1 {name=l84 lab=pre_gate}
C {lab_pin.sym} 1380 100 0 0 {name=l85 lab=pre_io}
C {lab_pin.sym} 1420 100 0 1 {name=l86 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 200 0 0 {name=mn_release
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
C {lab_pin.sym} 1420 170 0 1 {name=l87 lab=pre_gate}
C {lab_pin.sym} 1420 230 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1380 200 0 0 {name=l89 lab=pre_io}
C {lab_pin.sym} 1420 200 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 100 0 0 {name=mp_strobe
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
C {lab_pin.sym} 1620 70 0 1 {name=l91 lab=vddio}
C {lab_pin.sym} 1620 130 0 1 {name=l92 lab=strobe}
C {lab_pin.sym} 1580 100 0 0 {name=l93 lab=sample_io_b}
C {lab_pin.sym} 1620 100 0 1 {name=l94 lab=vddio}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 200 0 0 {name=mn_strobe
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
C {lab_pin.sym} 1620 170 0 1 {name=l95 lab=strobe}
C {lab_pin.sym} 1620 230 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l97 lab=sample_io_b}
C {lab_pin.sym} 1620 200 0 1 {name=l98 lab=vss}
T {RC REPLICA} 1200 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 450 0 0 {name=mp_pre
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
C {lab_pin.sym} 1420 420 0 1 {name=l99 lab=vddio}
C {lab_pin.sym} 1420 480 0 1 {name=l100 lab=rc}
C {lab_pin.sym} 1380 450 0 0 {name=l101 lab=pre_gate}
C {lab_pin.sym} 1420 450 0 1 {name=l102 lab=vddio}
C {rc_string.sym} 1700 500 0 0 {name=xstring}
C {lab_pin.sym} 1620 410 0 0 {name=l103 lab=rc}
C {lab_pin.sym} 1620 430 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 1620 450 0 0 {name=l105 lab=tio[0]}
C {lab_pin.sym} 1620 470 0 0 {name=l106 lab=tio[1]}
C {lab_pin.sym} 1620 490 0 0 {name=l107 lab=tio[2]}
C {lab_pin.sym} 1620 510 0 0 {name=l108 lab=tio[3]}
C {lab_pin.sym} 1620 530 0 0 {name=l109 lab=tio[4]}
C {lab_pin.sym} 1620 550 0 0 {name=l110 lab=tio[5]}
C {lab_pin.sym} 1620 570 0 0 {name=l111 lab=vddio}
C {lab_pin.sym} 1620 590 0 0 {name=l112 lab=vss}
C {mim_array_small.sym} 2000 500 0 0 {name=xcap}
C {lab_pin.sym} 1920 480 0 0 {name=l113 lab=rc}
C {lab_pin.sym} 1920 500 0 0 {name=l114 lab=rc}
C {lab_pin.sym} 1920 520 0 0 {name=l115 lab=vss}
T {THRESHOLD DIVIDER} 1200 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 800 0 0 {name=mp_divider
L=0.5
W=8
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
C {lab_pin.sym} 1420 770 0 1 {name=l116 lab=vddio}
C {lab_pin.sym} 1420 830 0 1 {name=l117 lab=divider_top}
C {lab_pin.sym} 1380 800 0 0 {name=l118 lab=run_io_b}
C {lab_pin.sym} 1420 800 0 1 {name=l119 lab=vddio}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 800 0 0 {name=RT[15:0]
L=8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 770 0 1 {name=l120 lab=divider_top,upper[15:1]}
C {lab_pin.sym} 1600 830 0 1 {name=l121 lab=upper[15:1],ref}
C {lab_pin.sym} 1580 800 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 800 0 0 {name=RB[15:0]
L=8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 770 0 1 {name=l123 lab=ref,lower[15:1]}
C {lab_pin.sym} 1800 830 0 1 {name=l124 lab=lower[15:1],vss}
C {lab_pin.sym} 1780 800 0 0 {name=l125 lab=vss}
T {mn_ref_cap gives ref about as much capacitance as rc, so the latch kicks both inputs alike.} 1200 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 800 0 0 {name=mn_ref_cap
L=16
W=10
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
C {lab_pin.sym} 2020 770 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 2020 830 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1980 800 0 0 {name=l128 lab=ref}
C {lab_pin.sym} 2020 800 0 1 {name=l129 lab=vss}
T {STRONGARM LATCH} 1200 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1300 0 0 {name=mn_tail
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
C {lab_pin.sym} 1420 1270 0 1 {name=l130 lab=tail}
C {lab_pin.sym} 1420 1330 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1380 1300 0 0 {name=l132 lab=strobe}
C {lab_pin.sym} 1420 1300 0 1 {name=l133 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1200 0 0 {name=mn_in_rc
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
C {lab_pin.sym} 1320 1170 0 1 {name=l134 lab=x_rc}
C {lab_pin.sym} 1320 1230 0 1 {name=l135 lab=tail}
C {lab_pin.sym} 1280 1200 0 0 {name=l136 lab=rc}
C {lab_pin.sym} 1320 1200 0 1 {name=l137 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1200 0 0 {name=mn_in_ref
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
C {lab_pin.sym} 1520 1170 0 1 {name=l138 lab=x_ref}
C {lab_pin.sym} 1520 1230 0 1 {name=l139 lab=tail}
C {lab_pin.sym} 1480 1200 0 0 {name=l140 lab=ref}
C {lab_pin.sym} 1520 1200 0 1 {name=l141 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1100 0 0 {name=mn_latch_rc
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
C {lab_pin.sym} 1320 1070 0 1 {name=l142 lab=out_rc}
C {lab_pin.sym} 1320 1130 0 1 {name=l143 lab=x_rc}
C {lab_pin.sym} 1280 1100 0 0 {name=l144 lab=out_ref}
C {lab_pin.sym} 1320 1100 0 1 {name=l145 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1100 0 0 {name=mn_latch_ref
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
C {lab_pin.sym} 1520 1070 0 1 {name=l146 lab=out_ref}
C {lab_pin.sym} 1520 1130 0 1 {name=l147 lab=x_ref}
C {lab_pin.sym} 1480 1100 0 0 {name=l148 lab=out_rc}
C {lab_pin.sym} 1520 1100 0 1 {name=l149 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1000 0 0 {name=mp_latch_rc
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
C {lab_pin.sym} 1320 970 0 1 {name=l150 lab=vddio}
C {lab_pin.sym} 1320 1030 0 1 {name=l151 lab=out_rc}
C {lab_pin.sym} 1280 1000 0 0 {name=l152 lab=out_ref}
C {lab_pin.sym} 1320 1000 0 1 {name=l153 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 1000 0 0 {name=mp_latch_ref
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
C {lab_pin.sym} 1520 970 0 1 {name=l154 lab=vddio}
C {lab_pin.sym} 1520 1030 0 1 {name=l155 lab=out_ref}
C {lab_pin.sym} 1480 1000 0 0 {name=l156 lab=out_rc}
C {lab_pin.sym} 1520 1000 0 1 {name=l157 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 1000 0 0 {name=mp_reset_out_rc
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
C {lab_pin.sym} 1720 970 0 1 {name=l158 lab=vddio}
C {lab_pin.sym} 1720 1030 0 1 {name=l159 lab=out_rc}
C {lab_pin.sym} 1680 1000 0 0 {name=l160 lab=strobe}
C {lab_pin.sym} 1720 1000 0 1 {name=l161 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 1000 0 0 {name=mp_reset_out_ref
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
C {lab_pin.sym} 1920 970 0 1 {name=l162 lab=vddio}
C {lab_pin.sym} 1920 1030 0 1 {name=l163 lab=out_ref}
C {lab_pin.sym} 1880 1000 0 0 {name=l164 lab=strobe}
C {lab_pin.sym} 1920 1000 0 1 {name=l165 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 1150 0 0 {name=mp_reset_x_rc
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
C {lab_pin.sym} 1720 1120 0 1 {name=l166 lab=vddio}
C {lab_pin.sym} 1720 1180 0 1 {name=l167 lab=x_rc}
C {lab_pin.sym} 1680 1150 0 0 {name=l168 lab=strobe}
C {lab_pin.sym} 1720 1150 0 1 {name=l169 lab=vddio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 1150 0 0 {name=mp_reset_x_ref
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
C {lab_pin.sym} 1920 1120 0 1 {name=l170 lab=vddio}
C {lab_pin.sym} 1920 1180 0 1 {name=l171 lab=x_ref}
C {lab_pin.sym} 1880 1150 0 0 {name=l172 lab=strobe}
C {lab_pin.sym} 1920 1150 0 1 {name=l173 lab=vddio}
T {LEVEL DOWN} 1200 1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 1500 0 0 {name=mp_down_rc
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
C {lab_pin.sym} 1420 1470 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 1420 1530 0 1 {name=l175 lab=verdict}
C {lab_pin.sym} 1380 1500 0 0 {name=l176 lab=out_rc}
C {lab_pin.sym} 1420 1500 0 1 {name=l177 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1600 0 0 {name=mn_down_rc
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
C {lab_pin.sym} 1420 1570 0 1 {name=l178 lab=verdict}
C {lab_pin.sym} 1420 1630 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1380 1600 0 0 {name=l180 lab=out_rc}
C {lab_pin.sym} 1420 1600 0 1 {name=l181 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1500 0 0 {name=mp_down_ref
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
C {lab_pin.sym} 1620 1470 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 1620 1530 0 1 {name=l183 lab=verdict_ref}
C {lab_pin.sym} 1580 1500 0 0 {name=l184 lab=out_ref}
C {lab_pin.sym} 1620 1500 0 1 {name=l185 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1600 0 0 {name=mn_down_ref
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
C {lab_pin.sym} 1620 1570 0 1 {name=l186 lab=verdict_ref}
C {lab_pin.sym} 1620 1630 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1580 1600 0 0 {name=l188 lab=out_ref}
C {lab_pin.sym} 1620 1600 0 1 {name=l189 lab=vss}
C {ipin.sym} -1000 -980 0 0 {name=p1 lab=clk}
C {ipin.sym} -1000 -960 0 0 {name=p2 lab=cal}
C {ipin.sym} -1000 -940 0 0 {name=p3 lab=rst_b}
C {ipin.sym} -1000 -920 0 0 {name=p4 lab=tio[5:0]}
C {ipin.sym} -1000 -820 0 0 {name=p9 lab=vdd_ok}
C {opin.sym} -1000 -900 0 0 {name=p5 lab=slow}
C {iopin.sym} -1000 -880 0 0 {name=p6 lab=vddio}
C {iopin.sym} -1000 -860 0 0 {name=p7 lab=vdd}
C {iopin.sym} -1000 -840 0 0 {name=p8 lab=vss}
