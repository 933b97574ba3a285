v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {det.sym} 0 0 0 0 {name=xdet}
C {lab_pin.sym} -80 -60 0 0 {name=l1 lab=padp}
C {lab_pin.sym} -80 -40 0 0 {name=l2 lab=padn}
C {lab_pin.sym} -80 -20 0 0 {name=l3 lab=ibias_det}
C {lab_pin.sym} 80 -60 0 1 {name=l4 lab=dp}
C {lab_pin.sym} 80 -40 0 1 {name=l5 lab=dn}
C {lab_pin.sym} 80 -20 0 1 {name=l6 lab=lowp}
C {lab_pin.sym} 80 0 0 1 {name=l7 lab=lown}
C {lab_pin.sym} 80 20 0 1 {name=l8 lab=vddio}
C {lab_pin.sym} 80 40 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 80 60 0 1 {name=l10 lab=0}
C {noconn.sym} 80 -20 0 0 {name=n1}
C {noconn.sym} 80 0 0 0 {name=n2}
C {vsource.sym} -600 0 0 0 {name=vvddio value="\{vddio\}" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l15 lab=vddio}
C {gnd.sym} -600 30 0 0 {name=l16 lab=0}
C {vsource.sym} -500 0 0 0 {name=vvdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -500 -30 0 0 {name=l17 lab=vdd}
C {gnd.sym} -500 30 0 0 {name=l18 lab=0}
C {vsource.sym} -400 0 0 0 {name=vpadp value="dc 0" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l19 lab=padp}
C {gnd.sym} -400 30 0 0 {name=l20 lab=0}
C {vsource.sym} -300 0 0 0 {name=vpadn value="dc 0" savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l21 lab=padn}
C {gnd.sym} -300 30 0 0 {name=l22 lab=0}
C {isource.sym} -200 0 0 0 {name=ibias value="5u"}
C {lab_pin.sym} -200 -30 0 0 {name=l23 lab=ibias_det}
C {gnd.sym} -200 30 0 0 {name=l24 lab=0}
C {code_shown.sym} -600 -300 0 0 {name=control only_toplevel=true value=".include benches/trip/trip.control"}
