v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xupper is a second copy of the upper block on its own supply source, so its current is read apart from the guard's.
The guard is enabled at trim code 18 (the tt code), and the upper detectors take no bias.} -600 -400 0 0 0.3 0.3 {}
C {guard.sym} 0 0 0 0 {name=xguard}
C {lab_pin.sym} -90 -90 0 0 {name=l1 lab=padp}
C {lab_pin.sym} -90 -70 0 0 {name=l2 lab=padn}
C {lab_pin.sym} -90 -50 0 0 {name=l3 lab=0}
C {lab_pin.sym} -90 -30 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -90 -10 0 0 {name=l5 lab=0,vdd,0,0,vdd,0}
C {lab_pin.sym} -90 10 0 0 {name=l6 lab=0}
C {lab_pin.sym} -90 30 0 0 {name=l7 lab=0}
C {lab_pin.sym} -90 50 0 0 {name=l8 lab=vddio}
C {lab_pin.sym} 90 -90 0 1 {name=l11 lab=slow}
C {noconn.sym} 90 -90 0 0 {name=n1}
C {lab_pin.sym} 90 -70 0 1 {name=l12 lab=vddio}
C {lab_pin.sym} 90 -50 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 90 -30 0 1 {name=l14 lab=0}
C {upper.sym} 400 0 0 0 {name=xupper}
C {lab_pin.sym} 320 -40 0 0 {name=l15 lab=padp}
C {lab_pin.sym} 320 -20 0 0 {name=l16 lab=padn}
C {lab_pin.sym} 480 -40 0 1 {name=l17 lab=alone_high_p}
C {noconn.sym} 480 -40 0 0 {name=n2}
C {lab_pin.sym} 480 -20 0 1 {name=l18 lab=alone_high_n}
C {noconn.sym} 480 -20 0 0 {name=n3}
C {lab_pin.sym} 480 0 0 1 {name=l19 lab=alone_driven}
C {noconn.sym} 480 0 0 0 {name=n4}
C {lab_pin.sym} 480 20 0 1 {name=l20 lab=vddio_upper}
C {lab_pin.sym} 480 40 0 1 {name=l21 lab=0}
C {vsource.sym} -600 0 0 0 {name=vvddio value="\{vddio\}" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l22 lab=vddio}
C {gnd.sym} -600 30 0 0 {name=l23 lab=0}
C {vsource.sym} -500 0 0 0 {name=vvdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -500 -30 0 0 {name=l24 lab=vdd}
C {gnd.sym} -500 30 0 0 {name=l25 lab=0}
C {vsource.sym} -400 0 0 0 {name=vpadp value="dc 0" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l26 lab=padp}
C {gnd.sym} -400 30 0 0 {name=l27 lab=0}
C {vsource.sym} -300 0 0 0 {name=vpadn value="dc 0" savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l28 lab=padn}
C {gnd.sym} -300 30 0 0 {name=l29 lab=0}
C {vsource.sym} -600 200 0 0 {name=vupper value="\{vddio\}" savecurrent=false}
C {lab_pin.sym} -600 170 0 0 {name=l32 lab=vddio_upper}
C {gnd.sym} -600 230 0 0 {name=l33 lab=0}
C {code_shown.sym} -600 -300 0 0 {name=control only_toplevel=true value=".include benches/upper/upper.control"}
