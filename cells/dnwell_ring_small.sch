v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {cascode_mirror_large.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -30 0 0 {name=l1 lab=iref}
C {iopin.sym} -300 -40 0 0 {name=p1 lab=iref}
C {lab_pin.sym} -80 -10 0 0 {name=l2 lab=vcasc}
C {ipin.sym} -300 -20 0 0 {name=p2 lab=vcasc}
C {lab_pin.sym} -80 10 0 0 {name=l3 lab=iout}
C {iopin.sym} -300 0 0 0 {name=p3 lab=iout}
C {lab_pin.sym} -80 30 0 0 {name=l4 lab=vss}
C {iopin.sym} -300 20 0 0 {name=p4 lab=vss}
C {iopin.sym} -300 40 0 0 {name=p5 lab=vddio}
