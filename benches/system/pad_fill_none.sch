v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=padp}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=padn}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=vddio}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p5 lab=vss}
