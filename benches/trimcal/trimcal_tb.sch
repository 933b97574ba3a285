v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -1300 0 0 0 {name=vvddio value="\{vddio\}" savecurrent=false}
C {lab_pin.sym} -1300 -30 0 0 {name=l1 lab=vddio}
C {gnd.sym} -1300 30 0 0 {name=gvvddio}
C {vsource.sym} -1200 0 0 0 {name=vvdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -1200 -30 0 0 {name=l2 lab=vdd}
C {gnd.sym} -1200 30 0 0 {name=gvvdd}
C {vsource.sym} -1100 0 0 0 {name=vvdd_ok value="\{vddio\}" savecurrent=false}
C {lab_pin.sym} -1100 -30 0 0 {name=l3 lab=vdd_ok}
C {gnd.sym} -1100 30 0 0 {name=gvvdd_ok}
C {vsource.sym} -1000 0 0 0 {name=vrst_b value="dc 0 pwl(0 0 1n 0 1.1n \{vdd\})" savecurrent=false}
C {lab_pin.sym} -1000 -30 0 0 {name=l4 lab=rst_b}
C {gnd.sym} -1000 30 0 0 {name=gvrst_b}
C {vsource.sym} -900 0 0 0 {name=vclk value="dc 0 pulse(0 \{vdd\} \{0.5 / 48e6\} 50p 50p \{0.5 / 48e6 - 50p\} \{1 / 48e6\})" savecurrent=false}
C {lab_pin.sym} -900 -30 0 0 {name=l5 lab=clk}
C {gnd.sym} -900 30 0 0 {name=gvclk}
C {vsource.sym} -800 0 0 0 {name=vcal value="dc 0 pwl(0 0 2n 0 2.1n \{vdd\})" savecurrent=false}
C {lab_pin.sym} -800 -30 0 0 {name=l6 lab=cal}
C {gnd.sym} -800 30 0 0 {name=gvcal}
C {vsource.sym} -700 0 0 0 {name=vtrim0 value="\{vdd * (floor(trim_code / 1) - 2 * floor(trim_code / 2))\}" savecurrent=false}
C {lab_pin.sym} -700 -30 0 0 {name=l7 lab=trim[0]}
C {gnd.sym} -700 30 0 0 {name=gvtrim0}
C {vsource.sym} -600 0 0 0 {name=vtrim1 value="\{vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))\}" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l8 lab=trim[1]}
C {gnd.sym} -600 30 0 0 {name=gvtrim1}
C {vsource.sym} -500 0 0 0 {name=vtrim2 value="\{vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))\}" savecurrent=false}
C {lab_pin.sym} -500 -30 0 0 {name=l9 lab=trim[2]}
C {gnd.sym} -500 30 0 0 {name=gvtrim2}
C {vsource.sym} -400 0 0 0 {name=vtrim3 value="\{vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))\}" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l10 lab=trim[3]}
C {gnd.sym} -400 30 0 0 {name=gvtrim3}
C {vsource.sym} -300 0 0 0 {name=vtrim4 value="\{vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))\}" savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l11 lab=trim[4]}
C {gnd.sym} -300 30 0 0 {name=gvtrim4}
C {vsource.sym} -200 0 0 0 {name=vtrim5 value="\{vdd * (floor(trim_code / 32) - 2 * floor(trim_code / 64))\}" savecurrent=false}
C {lab_pin.sym} -200 -30 0 0 {name=l12 lab=trim[5]}
C {gnd.sym} -200 30 0 0 {name=gvtrim5}
C {trim_shift.sym} -400 300 0 0 {name=xshift}
C {lab_pin.sym} -490 260 0 0 {name=l13 lab=trim[5:0]}
C {lab_pin.sym} -490 280 0 0 {name=l14 lab=vdd_ok}
C {lab_pin.sym} -310 260 0 1 {name=l15 lab=tio[5:0]}
C {lab_pin.sym} -310 280 0 1 {name=l16 lab=vddio}
C {lab_pin.sym} -310 300 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -310 320 0 1 {name=l18 lab=0}
C {trimcal.sym} 0 300 0 0 {name=xcal}
C {lab_pin.sym} -90 260 0 0 {name=l19 lab=clk}
C {lab_pin.sym} -90 280 0 0 {name=l20 lab=cal}
C {lab_pin.sym} -90 300 0 0 {name=l21 lab=rst_b}
C {lab_pin.sym} -90 320 0 0 {name=l22 lab=tio[5:0]}
C {lab_pin.sym} -90 340 0 0 {name=l27 lab=vdd_ok}
C {lab_pin.sym} 90 260 0 1 {name=l23 lab=slow}
C {lab_pin.sym} 90 280 0 1 {name=l24 lab=vddio}
C {lab_pin.sym} 90 300 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 90 320 0 1 {name=l26 lab=0}
C {code_shown.sym} -1300 -300 0 0 {name=control only_toplevel=true value=".param trim_code=32
.csparam trim_code_set=\{trim_code\}
.param trim_frozen=18
.csparam trim_frozen=\{trim_frozen\}
.include benches/trimcal/setup.control
.include benches/trimcal/search.control
.include benches/trimcal/trimcal.control"}
