v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The supplies ramp only in the start-up runs (ramp_on = 1). trim[5:0], en and cal are vdd-level inputs and follow vdd.
clk runs only for the trim search (clk_on = 1).} -400 -200 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=vvddio value="dc \{vddio\} pwl(0 \{vddio * (1 - ramp_on)\} \{t_io\} \{vddio * (1 - ramp_on)\} \{t_io + 1u\} \{vddio\})" savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vddio}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=0}
C {vsource.sym} 200 0 0 0 {name=vvdd value="dc \{vdd\} pwl(0 \{vdd * (1 - ramp_on)\} \{t_dd\} \{vdd * (1 - ramp_on)\} \{t_dd + 1u\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=0}
C {bsource.sym} 400 0 0 0 {name=ben VAR=V FUNC="v(vdd) * en_level"}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=en}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=0}
C {bsource.sym} 600 0 0 0 {name=btrim0 VAR=V FUNC="v(vdd) * (floor(trim_code / 1) - 2 * floor(trim_code / 2))"}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=trim[0]}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=0}
C {bsource.sym} 800 0 0 0 {name=btrim1 VAR=V FUNC="v(vdd) * (floor(trim_code / 2) - 2 * floor(trim_code / 4))"}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=trim[1]}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=0}
C {bsource.sym} 1000 0 0 0 {name=btrim2 VAR=V FUNC="v(vdd) * (floor(trim_code / 4) - 2 * floor(trim_code / 8))"}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=trim[2]}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=0}
C {bsource.sym} 1200 0 0 0 {name=btrim3 VAR=V FUNC="v(vdd) * (floor(trim_code / 8) - 2 * floor(trim_code / 16))"}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=trim[3]}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=0}
C {bsource.sym} 1400 0 0 0 {name=btrim4 VAR=V FUNC="v(vdd) * (floor(trim_code / 16) - 2 * floor(trim_code / 32))"}
C {lab_pin.sym} 1400 -30 0 0 {name=l15 lab=trim[4]}
C {lab_pin.sym} 1400 30 0 0 {name=l16 lab=0}
C {bsource.sym} 0 200 0 0 {name=btrim5 VAR=V FUNC="v(vdd) * (floor(trim_code / 32) - 2 * floor(trim_code / 64))"}
C {lab_pin.sym} 0 170 0 0 {name=l17 lab=trim[5]}
C {lab_pin.sym} 0 230 0 0 {name=l18 lab=0}
C {vsource.sym} 200 200 0 0 {name=vclk value="dc 0 pulse(0 \{vdd * clk_on\} \{0.5 / 48e6\} 50p 50p \{0.5 / 48e6 - 50p\} \{1 / 48e6\})" savecurrent=false}
C {lab_pin.sym} 200 170 0 0 {name=l19 lab=clk}
C {lab_pin.sym} 200 230 0 0 {name=l20 lab=0}
C {vsource.sym} 400 200 0 0 {name=vcal value="dc 0 pwl(0 0 2n 0 2.1n \{vdd * cal_on\})" savecurrent=false}
C {lab_pin.sym} 400 170 0 0 {name=l21 lab=cal}
C {lab_pin.sym} 400 230 0 0 {name=l22 lab=0}
C {vsource.sym} 600 200 0 0 {name=videt value=0 savecurrent=false}
C {lab_pin.sym} 600 170 0 0 {name=l23 lab=vddio}
C {lab_pin.sym} 600 230 0 0 {name=l24 lab=det_top}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 200 0 0 {name=mload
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
C {lab_pin.sym} 820 230 0 1 {name=l25 lab=ibias_det}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=ibias_det}
C {lab_pin.sym} 820 170 0 1 {name=l27 lab=det_top}
C {lab_pin.sym} 820 200 0 1 {name=l28 lab=det_top}
C {trim_shift.sym} 1000 200 0 0 {name=xshift
}
C {lab_pin.sym} 910 160 0 0 {name=l29 lab=trim[5:0]}
C {lab_pin.sym} 910 180 0 0 {name=l30 lab=vdd_ok}
C {lab_pin.sym} 1090 160 0 1 {name=l31 lab=tio[5:0]}
C {lab_pin.sym} 1090 180 0 1 {name=l32 lab=vddio}
C {lab_pin.sym} 1090 200 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1090 220 0 1 {name=l34 lab=0}
C {bias.sym} 1200 200 0 0 {name=xbias
}
C {lab_pin.sym} 1120 130 0 0 {name=l35 lab=en}
C {lab_pin.sym} 1120 150 0 0 {name=l36 lab=tio[5:0]}
C {lab_pin.sym} 1280 130 0 1 {name=l37 lab=ibias_det}
C {lab_pin.sym} 1280 150 0 1 {name=l38 lab=pgood}
C {lab_pin.sym} 1280 170 0 1 {name=l39 lab=pgood_lv}
C {lab_pin.sym} 1280 190 0 1 {name=l40 lab=vdd_ok}
C {lab_pin.sym} 1280 210 0 1 {name=l41 lab=vddio}
C {lab_pin.sym} 1280 230 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1280 250 0 1 {name=l43 lab=0}
C {trimcal.sym} 1400 200 0 0 {name=xcal
}
C {lab_pin.sym} 1310 160 0 0 {name=l44 lab=clk}
C {lab_pin.sym} 1310 180 0 0 {name=l45 lab=cal}
C {lab_pin.sym} 1310 200 0 0 {name=l46 lab=pgood_lv}
C {lab_pin.sym} 1310 220 0 0 {name=l47 lab=tio[5:0]}
C {lab_pin.sym} 1490 160 0 1 {name=l48 lab=slow}
C {lab_pin.sym} 1490 180 0 1 {name=l49 lab=vddio}
C {lab_pin.sym} 1490 200 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1490 220 0 1 {name=l51 lab=0}
C {code_shown.sym} 0 400 0 0 {name=control only_toplevel=true value=".param trim_code=32 cal_on=1 en_level=1 ramp_on=0 t_io=0.1u t_dd=0.1u clk_on=1
.csparam trim_code_set=\{trim_code\}
.param trim_frozen=18
.csparam trim_frozen=\{trim_frozen\}
.include benches/bias/setup.control
.include benches/trimcal/search.control
.include benches/bias/bias.control"}
C {lab_pin.sym} 1310 240 0 0 {name=l190 lab=vdd_ok}
