v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ratioed_inverter_small.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -40 0 0 {name=l1 lab=in}
C {ipin.sym} -300 -40 0 0 {name=p1 lab=in}
C {lab_pin.sym} -80 -20 0 0 {name=l2 lab=vbp}
C {ipin.sym} -300 -20 0 0 {name=p2 lab=vbp}
C {lab_pin.sym} -80 0 0 0 {name=l3 lab=out}
C {opin.sym} -300 0 0 0 {name=p3 lab=out}
C {lab_pin.sym} -80 20 0 0 {name=l4 lab=vddio}
C {iopin.sym} -300 20 0 0 {name=p4 lab=vddio}
C {lab_pin.sym} -80 40 0 0 {name=l5 lab=vss}
C {iopin.sym} -300 40 0 0 {name=p5 lab=vss}
