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
C {cmp.sym} 400 0 0 0 {name=xcmp}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=padp}
C {lab_pin.sym} 320 -50 0 0 {name=l12 lab=padn}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=dp}
C {lab_pin.sym} 320 -10 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 320 10 0 0 {name=l37 lab=arm}
C {lab_pin.sym} 320 30 0 0 {name=l38 lab=clear}
C {lab_pin.sym} 320 50 0 0 {name=l39 lab=vddio}
C {lab_pin.sym} 320 70 0 0 {name=l40 lab=ibias_det}
C {lab_pin.sym} 480 -70 0 1 {name=l41 lab=cmp_out}
C {lab_pin.sym} 480 -50 0 1 {name=l42 lab=cmp_ready}
C {lab_pin.sym} 480 -30 0 1 {name=l43 lab=fire2}
C {lab_pin.sym} 480 -10 0 1 {name=l44 lab=end_latch}
C {lab_pin.sym} 480 10 0 1 {name=l45 lab=vddio}
C {lab_pin.sym} 480 30 0 1 {name=l46 lab=0}
C {noconn.sym} 480 -10 0 0 {name=n3}
C {vsource.sym} -600 0 0 0 {name=vvddio value="\{vddio\}" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l15 lab=vddio}
C {gnd.sym} -600 30 0 0 {name=l16 lab=0}
C {vsource.sym} -500 0 0 0 {name=vvdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -500 -30 0 0 {name=l17 lab=vdd}
C {gnd.sym} -500 30 0 0 {name=l18 lab=0}
C {isource.sym} -400 0 0 0 {name=ibias value="\{ibias_ua * 1u\}"}
C {lab_pin.sym} -400 -30 0 0 {name=l19 lab=ibias_det}
C {gnd.sym} -400 30 0 0 {name=l20 lab=0}
C {vsource.sym} -300 0 0 0 {name=varm value="dc \{vddio\} pwl(0 0 10n 0 10.2n \{vddio\})" savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l21 lab=arm}
C {gnd.sym} -300 30 0 0 {name=l22 lab=0}
C {vsource.sym} -200 0 0 0 {name=vclear value="dc \{vddio\} pwl(0 \{vddio\} 5n \{vddio\} 5.2n 0)" savecurrent=false}
C {lab_pin.sym} -200 -30 0 0 {name=l23 lab=clear}
C {gnd.sym} -200 30 0 0 {name=l24 lab=0}
C {vsource.sym} -600 200 0 0 {name=vcm value="dc 0" savecurrent=false}
C {lab_pin.sym} -600 170 0 0 {name=l25 lab=cm}
C {gnd.sym} -600 230 0 0 {name=l26 lab=0}
C {vsource.sym} -500 200 0 0 {name=vdiff value="dc 0" savecurrent=false}
C {lab_pin.sym} -500 170 0 0 {name=l27 lab=diff}
C {gnd.sym} -500 230 0 0 {name=l28 lab=0}
C {vcvs.sym} -300 200 0 0 {name=epadp value=0.5}
C {lab_pin.sym} -300 170 0 1 {name=l29 lab=padp}
C {lab_pin.sym} -300 230 0 1 {name=l30 lab=cm}
C {lab_pin.sym} -340 180 0 0 {name=l31 lab=diff}
C {lab_pin.sym} -340 220 0 0 {name=l32 lab=0}
C {vcvs.sym} -150 200 0 0 {name=epadn value=-0.5}
C {lab_pin.sym} -150 170 0 1 {name=l33 lab=padn}
C {lab_pin.sym} -150 230 0 1 {name=l34 lab=cm}
C {lab_pin.sym} -190 180 0 0 {name=l35 lab=diff}
C {lab_pin.sym} -190 220 0 0 {name=l36 lab=0}
C {code_shown.sym} -600 -300 0 0 {name=control only_toplevel=true value=".param ibias_ua=5
.include benches/cmp/cmp.control"}
