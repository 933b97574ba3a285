v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -700 0 0 0 {name=vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -700 -30 0 0 {name=l1 lab=vdd}
C {gnd.sym} -700 30 0 0 {name=l2 lab=0}
C {vsource_arith.sym} -600 0 0 0 {name=etemp VOL=temper}
C {lab_pin.sym} -600 -30 0 0 {name=l3 lab=temp}
C {gnd.sym} -600 30 0 0 {name=l4 lab=0}
C {pnp_bias_small.sym} -200 300 0 0 {name=xsmall_1u}
C {lab_pin.sym} -280 270 0 0 {name=l5 lab=ea_small_1u}
C {lab_pin.sym} -280 290 0 0 {name=l6 lab=eb_small_1u}
C {gnd.sym} -280 310 0 0 {name=l7 lab=0}
C {gnd.sym} -280 330 0 0 {name=l8 lab=0}
C {isource.sym} -360 100 0 0 {name=iea_small_1u value="\{i_low\}"}
C {lab_pin.sym} -360 70 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -360 130 0 0 {name=l10 lab=ea_small_1u}
C {isource.sym} -300 100 0 0 {name=ieb_small_1u value="\{i_low\}"}
C {lab_pin.sym} -300 70 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -300 130 0 0 {name=l12 lab=eb_small_1u}
C {pnp_bias_small.sym} 150 300 0 0 {name=xsmall_10u}
C {lab_pin.sym} 70 270 0 0 {name=l13 lab=ea_small_10u}
C {lab_pin.sym} 70 290 0 0 {name=l14 lab=eb_small_10u}
C {gnd.sym} 70 310 0 0 {name=l15 lab=0}
C {gnd.sym} 70 330 0 0 {name=l16 lab=0}
C {isource.sym} -10 100 0 0 {name=iea_small_10u value="\{i_high\}"}
C {lab_pin.sym} -10 70 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -10 130 0 0 {name=l18 lab=ea_small_10u}
C {isource.sym} 50 100 0 0 {name=ieb_small_10u value="\{i_high\}"}
C {lab_pin.sym} 50 70 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 50 130 0 0 {name=l20 lab=eb_small_10u}
C {pnp_bias_large.sym} 500 300 0 0 {name=xlarge_1u}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=ea_large_1u}
C {lab_pin.sym} 420 290 0 0 {name=l22 lab=eb_large_1u}
C {gnd.sym} 420 310 0 0 {name=l23 lab=0}
C {gnd.sym} 420 330 0 0 {name=l24 lab=0}
C {isource.sym} 340 100 0 0 {name=iea_large_1u value="\{i_low\}"}
C {lab_pin.sym} 340 70 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 340 130 0 0 {name=l26 lab=ea_large_1u}
C {isource.sym} 400 100 0 0 {name=ieb_large_1u value="\{i_low\}"}
C {lab_pin.sym} 400 70 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 400 130 0 0 {name=l28 lab=eb_large_1u}
C {pnp_bias_large.sym} 850 300 0 0 {name=xlarge_10u}
C {lab_pin.sym} 770 270 0 0 {name=l29 lab=ea_large_10u}
C {lab_pin.sym} 770 290 0 0 {name=l30 lab=eb_large_10u}
C {gnd.sym} 770 310 0 0 {name=l31 lab=0}
C {gnd.sym} 770 330 0 0 {name=l32 lab=0}
C {isource.sym} 690 100 0 0 {name=iea_large_10u value="\{i_high\}"}
C {lab_pin.sym} 690 70 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 690 130 0 0 {name=l34 lab=ea_large_10u}
C {isource.sym} 750 100 0 0 {name=ieb_large_10u value="\{i_high\}"}
C {lab_pin.sym} 750 70 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 750 130 0 0 {name=l36 lab=eb_large_10u}
C {code_shown.sym} -700 -300 0 0 {name=control only_toplevel=true value=".include benches/pnp/pnp.control"}
