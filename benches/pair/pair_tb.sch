v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -700 0 0 0 {name=vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -700 -30 0 0 {name=l1 lab=vdd}
C {gnd.sym} -700 30 0 0 {name=l2 lab=0}
C {vsource.sym} -600 0 0 0 {name=vddio value="\{vddio\}" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l3 lab=vddio}
C {gnd.sym} -600 30 0 0 {name=l4 lab=0}
C {vsource.sym} -500 0 0 0 {name=vcm value=0.3 savecurrent=false}
C {lab_pin.sym} -500 -30 0 0 {name=l5 lab=cm}
C {gnd.sym} -500 30 0 0 {name=l6 lab=0}
C {vsource.sym} -400 0 0 0 {name=vdiff value=0 savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l7 lab=diff}
C {gnd.sym} -400 30 0 0 {name=l8 lab=0}
C {vcvs.sym} -250 -100 0 0 {name=ega value=0.5}
C {lab_pin.sym} -250 -130 0 0 {name=l9 lab=ga}
C {lab_pin.sym} -250 -70 0 0 {name=l10 lab=cm}
C {lab_pin.sym} -290 -120 0 0 {name=l11 lab=diff}
C {gnd.sym} -290 -80 0 0 {name=l12 lab=0}
C {vcvs.sym} -250 100 0 0 {name=egb value=0.5}
C {lab_pin.sym} -250 70 0 0 {name=l13 lab=gb}
C {lab_pin.sym} -250 130 0 0 {name=l14 lab=cm}
C {gnd.sym} -290 80 0 0 {name=l15 lab=0}
C {lab_pin.sym} -290 120 0 0 {name=l16 lab=diff}
C {vsource.sym} -100 0 0 0 {name=vload value=0.3 savecurrent=false}
C {lab_pin.sym} -100 -30 0 0 {name=l17 lab=load}
C {gnd.sym} -100 30 0 0 {name=l18 lab=0}
C {centroid_pair_small.sym} 200 0 0 0 {name=xsmall}
C {lab_pin.sym} 120 -40 0 0 {name=l19 lab=ga}
C {lab_pin.sym} 120 -20 0 0 {name=l20 lab=gb}
C {lab_pin.sym} 120 0 0 0 {name=l21 lab=da_small}
C {lab_pin.sym} 120 20 0 0 {name=l22 lab=db_small}
C {lab_pin.sym} 120 40 0 0 {name=l23 lab=s_small}
C {isource.sym} 350 -100 0 0 {name=itail_small value="\{tail_small\}"}
C {lab_pin.sym} 350 -130 0 0 {name=l24 lab=vddio}
C {lab_pin.sym} 350 -70 0 0 {name=l25 lab=s_small}
C {vsource.sym} 350 100 0 0 {name=vda_small value=0 savecurrent=false}
C {lab_pin.sym} 350 70 0 0 {name=l26 lab=da_small}
C {lab_pin.sym} 350 130 0 0 {name=l27 lab=load}
C {vsource.sym} 450 100 0 0 {name=vdb_small value=0 savecurrent=false}
C {lab_pin.sym} 450 70 0 0 {name=l28 lab=db_small}
C {lab_pin.sym} 450 130 0 0 {name=l29 lab=load}
C {centroid_pair_large.sym} 800 0 0 0 {name=xlarge}
C {lab_pin.sym} 720 -40 0 0 {name=l30 lab=ga}
C {lab_pin.sym} 720 -20 0 0 {name=l31 lab=gb}
C {lab_pin.sym} 720 0 0 0 {name=l32 lab=da_large}
C {lab_pin.sym} 720 20 0 0 {name=l33 lab=db_large}
C {lab_pin.sym} 720 40 0 0 {name=l34 lab=s_large}
C {isource.sym} 950 -100 0 0 {name=itail_large value="\{tail_large\}"}
C {lab_pin.sym} 950 -130 0 0 {name=l35 lab=vddio}
C {lab_pin.sym} 950 -70 0 0 {name=l36 lab=s_large}
C {vsource.sym} 950 100 0 0 {name=vda_large value=0 savecurrent=false}
C {lab_pin.sym} 950 70 0 0 {name=l37 lab=da_large}
C {lab_pin.sym} 950 130 0 0 {name=l38 lab=load}
C {vsource.sym} 1050 100 0 0 {name=vdb_large value=0 savecurrent=false}
C {lab_pin.sym} 1050 70 0 0 {name=l39 lab=db_large}
C {lab_pin.sym} 1050 130 0 0 {name=l40 lab=load}
C {code_shown.sym} -700 -300 0 0 {name=control only_toplevel=true value=".include benches/pair/pair.control"}
