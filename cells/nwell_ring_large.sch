v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ptap_ring_large.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -30 0 0 {name=l1 lab=in}
C {ipin.sym} -300 -30 0 0 {name=p1 lab=in}
C {lab_pin.sym} -80 -10 0 0 {name=l2 lab=out}
C {opin.sym} -300 -10 0 0 {name=p2 lab=out}
C {lab_pin.sym} -80 10 0 0 {name=l3 lab=vddio}
C {iopin.sym} -300 10 0 0 {name=p3 lab=vddio}
C {lab_pin.sym} -80 30 0 0 {name=l4 lab=vss}
C {iopin.sym} -300 30 0 0 {name=p4 lab=vss}
