v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arm and clear are pins until the FSM and its level shifter drive them.
clk, cal and slow wait for the RC replica and the FSM, whose standard cells
enter the top together.} -400 -560 0 0 0.3 0.3 {}
C {det.sym} 0 -300 0 0 {name=xdet}
C {lab_pin.sym} -80 -360 0 0 {name=l1 lab=padp}
C {lab_pin.sym} -80 -340 0 0 {name=l2 lab=padn}
C {lab_pin.sym} -80 -320 0 0 {name=l3 lab=ibias_det}
C {lab_pin.sym} 80 -360 0 1 {name=l4 lab=dp}
C {lab_pin.sym} 80 -340 0 1 {name=l5 lab=dn}
C {lab_pin.sym} 80 -320 0 1 {name=l6 lab=lowp}
C {lab_pin.sym} 80 -300 0 1 {name=l7 lab=lown}
C {lab_pin.sym} 80 -280 0 1 {name=l8 lab=vddio}
C {lab_pin.sym} 80 -260 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 80 -240 0 1 {name=l10 lab=vss}
C {upper.sym} 0 0 0 0 {name=xupper}
C {lab_pin.sym} -80 -40 0 0 {name=l11 lab=padp}
C {lab_pin.sym} -80 -20 0 0 {name=l12 lab=padn}
C {lab_pin.sym} 80 -40 0 1 {name=l13 lab=high_p}
C {lab_pin.sym} 80 -20 0 1 {name=l14 lab=high_n}
C {lab_pin.sym} 80 0 0 1 {name=l15 lab=driven}
C {lab_pin.sym} 80 20 0 1 {name=l16 lab=vddio}
C {lab_pin.sym} 80 40 0 1 {name=l17 lab=vss}
C {window.sym} 400 -300 0 0 {name=xwindow}
C {lab_pin.sym} 320 -340 0 0 {name=l18 lab=dp}
C {lab_pin.sym} 320 -320 0 0 {name=l19 lab=dn}
C {lab_pin.sym} 320 -300 0 0 {name=l20 lab=driven}
C {lab_pin.sym} 320 -280 0 0 {name=l21 lab=high_p}
C {lab_pin.sym} 320 -260 0 0 {name=l22 lab=pgood}
C {lab_pin.sym} 480 -340 0 1 {name=l23 lab=fire1}
C {lab_pin.sym} 480 -320 0 1 {name=l24 lab=vddio}
C {lab_pin.sym} 480 -300 0 1 {name=l25 lab=vss}
C {cmp.sym} 400 0 0 0 {name=xcmp}
C {lab_pin.sym} 320 -70 0 0 {name=l26 lab=padp}
C {lab_pin.sym} 320 -50 0 0 {name=l27 lab=padn}
C {lab_pin.sym} 320 -30 0 0 {name=l28 lab=dp}
C {lab_pin.sym} 320 -10 0 0 {name=l29 lab=dn}
C {lab_pin.sym} 320 10 0 0 {name=l30 lab=arm}
C {lab_pin.sym} 320 30 0 0 {name=l31 lab=clear}
C {lab_pin.sym} 320 50 0 0 {name=l32 lab=pgood}
C {lab_pin.sym} 320 70 0 0 {name=l33 lab=ibias_det}
C {lab_pin.sym} 480 -70 0 1 {name=l34 lab=cmp_out}
C {lab_pin.sym} 480 -50 0 1 {name=l35 lab=cmp_ready}
C {lab_pin.sym} 480 -30 0 1 {name=l36 lab=fire2}
C {lab_pin.sym} 480 -10 0 1 {name=l37 lab=end_latch}
C {lab_pin.sym} 480 10 0 1 {name=l38 lab=vddio}
C {lab_pin.sym} 480 30 0 1 {name=l39 lab=vss}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=padp}
C {iopin.sym} -400 -480 0 0 {name=p2 lab=padn}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=en}
C {ipin.sym} -400 -420 0 0 {name=p5 lab=trim[5:0]}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=cal}
C {ipin.sym} -400 -340 0 0 {name=p9 lab=arm}
C {ipin.sym} -400 -320 0 0 {name=p10 lab=clear}
C {opin.sym} -400 -300 0 0 {name=p11 lab=slow}
C {iopin.sym} -400 -280 0 0 {name=p12 lab=vddio}
C {iopin.sym} -400 -260 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p14 lab=vss}
C {trim_shift.sym} 0 300 0 0 {name=xtrim}
C {lab_pin.sym} -90 260 0 0 {name=l101 lab=trim[5:0]}
C {lab_pin.sym} -90 280 0 0 {name=l102 lab=vdd_ok}
C {lab_pin.sym} 90 260 0 1 {name=l103 lab=tio[5:0]}
C {lab_pin.sym} 90 280 0 1 {name=l104 lab=vddio}
C {lab_pin.sym} 90 300 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 90 320 0 1 {name=l106 lab=vss}
C {bias.sym} 400 300 0 0 {name=xbias}
C {lab_pin.sym} 320 230 0 0 {name=l107 lab=en}
C {lab_pin.sym} 320 250 0 0 {name=l108 lab=tio[5:0]}
C {lab_pin.sym} 480 230 0 1 {name=l109 lab=ibias_det}
C {lab_pin.sym} 480 250 0 1 {name=l110 lab=pgood}
C {lab_pin.sym} 480 270 0 1 {name=l111 lab=pgood_lv}
C {lab_pin.sym} 480 290 0 1 {name=l112 lab=vdd_ok}
C {lab_pin.sym} 480 310 0 1 {name=l113 lab=vddio}
C {lab_pin.sym} 480 330 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 480 350 0 1 {name=l115 lab=vss}
C {lab_pin.sym} -380 -460 0 1 {name=l40 lab=clk}
C {noconn.sym} -380 -460 0 1 {name=n41}
C {lab_pin.sym} -380 -400 0 1 {name=l46 lab=cal}
C {noconn.sym} -380 -400 0 1 {name=n47}
C {lab_pin.sym} -380 -300 0 1 {name=l48 lab=slow}
C {noconn.sym} -380 -300 0 1 {name=n49}
