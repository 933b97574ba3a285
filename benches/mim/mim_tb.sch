v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {mim_array_small.sym} -200 0 0 0 {name=xsmall}
C {lab_pin.sym} -280 -20 0 0 {name=l1 lab=csmall_a}
C {lab_pin.sym} -280 0 0 0 {name=l2 lab=csmall_b}
C {gnd.sym} -280 20 0 0 {name=l3 lab=0}
C {vsource.sym} -500 250 0 0 {name=vc_small_a value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} -500 220 0 0 {name=l4 lab=csmall_a}
C {gnd.sym} -500 280 0 0 {name=l5 lab=0}
C {vsource.sym} -420 250 0 0 {name=vc_small_b value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} -420 220 0 0 {name=l6 lab=csmall_b}
C {gnd.sym} -420 280 0 0 {name=l7 lab=0}
C {mim_array_large.sym} 400 0 0 0 {name=xlarge}
C {lab_pin.sym} 320 -40 0 0 {name=l8 lab=clarge_a}
C {lab_pin.sym} 320 -20 0 0 {name=l9 lab=clarge_b}
C {lab_pin.sym} 320 0 0 0 {name=l10 lab=clarge_c}
C {lab_pin.sym} 320 20 0 0 {name=l11 lab=clarge_d}
C {gnd.sym} 320 40 0 0 {name=l12 lab=0}
C {vsource.sym} 100 250 0 0 {name=vc_large_a value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 100 220 0 0 {name=l13 lab=clarge_a}
C {gnd.sym} 100 280 0 0 {name=l14 lab=0}
C {vsource.sym} 180 250 0 0 {name=vc_large_b value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 180 220 0 0 {name=l15 lab=clarge_b}
C {gnd.sym} 180 280 0 0 {name=l16 lab=0}
C {vsource.sym} 260 250 0 0 {name=vc_large_c value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 260 220 0 0 {name=l17 lab=clarge_c}
C {gnd.sym} 260 280 0 0 {name=l18 lab=0}
C {vsource.sym} 340 250 0 0 {name=vc_large_d value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 340 220 0 0 {name=l19 lab=clarge_d}
C {gnd.sym} 340 280 0 0 {name=l20 lab=0}
C {code_shown.sym} -500 -300 0 0 {name=control only_toplevel=true value=".include benches/mim/mim.control"}
