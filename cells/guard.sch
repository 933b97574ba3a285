v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ibias_det, driven and pgood are pins until the bias block and the upper detectors drive them.
clk, en, trim[5:0], cal and slow wait for the FSM, the legs and the RC replica.} -400 -560 0 0 0.3 0.3 {}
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
C {window.sym} 400 -300 0 0 {name=xwindow}
C {lab_pin.sym} 320 -330 0 0 {name=l11 lab=dp}
C {lab_pin.sym} 320 -310 0 0 {name=l12 lab=dn}
C {lab_pin.sym} 320 -290 0 0 {name=l13 lab=driven}
C {lab_pin.sym} 320 -270 0 0 {name=l14 lab=pgood}
C {lab_pin.sym} 480 -330 0 1 {name=l15 lab=fire1}
C {lab_pin.sym} 480 -310 0 1 {name=l16 lab=vddio}
C {lab_pin.sym} 480 -290 0 1 {name=l17 lab=vss}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=padp}
C {iopin.sym} -400 -480 0 0 {name=p2 lab=padn}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=en}
C {ipin.sym} -400 -420 0 0 {name=p5 lab=trim[5:0]}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=cal}
C {ipin.sym} -400 -380 0 0 {name=p7 lab=ibias_det}
C {ipin.sym} -400 -360 0 0 {name=p8 lab=driven}
C {ipin.sym} -400 -340 0 0 {name=p9 lab=pgood}
C {opin.sym} -400 -320 0 0 {name=p10 lab=slow}
C {lab_pin.sym} -380 -460 0 1 {name=l18 lab=clk}
C {noconn.sym} -380 -460 0 1 {name=n19}
C {lab_pin.sym} -380 -440 0 1 {name=l20 lab=en}
C {noconn.sym} -380 -440 0 1 {name=n21}
C {lab_pin.sym} -380 -420 0 1 {name=l22 lab=trim[5:0]}
C {noconn.sym} -380 -420 0 1 {name=n23}
C {lab_pin.sym} -380 -400 0 1 {name=l24 lab=cal}
C {noconn.sym} -380 -400 0 1 {name=n25}
C {lab_pin.sym} -380 -320 0 1 {name=l26 lab=slow}
C {noconn.sym} -380 -320 0 1 {name=n27}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=vddio}
C {iopin.sym} -400 -280 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p13 lab=vss}
