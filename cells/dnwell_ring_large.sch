v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {trim_string_small.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -90 0 0 {name=l1 lab=a}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=a}
C {lab_pin.sym} -80 -70 0 0 {name=l2 lab=b}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=b}
C {lab_pin.sym} -80 -50 0 0 {name=l3 lab=t0}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=t0}
C {lab_pin.sym} -80 -30 0 0 {name=l4 lab=t1}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=t1}
C {lab_pin.sym} -80 -10 0 0 {name=l5 lab=t2}
C {ipin.sym} -300 -20 0 0 {name=p5 lab=t2}
C {lab_pin.sym} -80 10 0 0 {name=l6 lab=t3}
C {ipin.sym} -300 0 0 0 {name=p6 lab=t3}
C {lab_pin.sym} -80 30 0 0 {name=l7 lab=t4}
C {ipin.sym} -300 20 0 0 {name=p7 lab=t4}
C {lab_pin.sym} -80 50 0 0 {name=l8 lab=t5}
C {ipin.sym} -300 40 0 0 {name=p8 lab=t5}
C {lab_pin.sym} -80 70 0 0 {name=l9 lab=vddio}
C {iopin.sym} -300 60 0 0 {name=p9 lab=vddio}
C {lab_pin.sym} -80 90 0 0 {name=l10 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p10 lab=vss}
