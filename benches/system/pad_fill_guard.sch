v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The guard with the testbench driving the pins of blocks not built yet.
fsm_timing gives arm and clear the FSM's timing for each EOP of the
stimulus, each from 1 kohm as a level shifter's output would be. en is
high and trim[5:0] holds trim_code, a parameter of the deck, each bit
from a Norton source as arm and clear are. clk and cal
are low, so the RC replica is idle.} -400 -400 0 0 0.3 0.3 {}
C {guard.sym} 0 0 0 0 {name=xguard}
C {lab_pin.sym} -90 -90 0 0 {name=l1 lab=padp}
C {lab_pin.sym} -90 -70 0 0 {name=l2 lab=padn}
C {lab_pin.sym} -90 -50 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -90 -30 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -90 -10 0 0 {name=l5 lab=trim[5:0]}
C {lab_pin.sym} -90 10 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -90 30 0 0 {name=l7 lab=arm}
C {lab_pin.sym} -90 50 0 0 {name=l8 lab=clear}
C {lab_pin.sym} 90 -90 0 1 {name=l11 lab=slow}
C {lab_pin.sym} 90 -70 0 1 {name=l12 lab=vddio}
C {lab_pin.sym} 90 -50 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 90 -30 0 1 {name=l14 lab=vss}
C {noconn.sym} 90 -90 0 0 {name=n1}
C {fsm_timing.sym} -300 -100 0 0 {name=xfsm}
C {lab_pin.sym} -380 -110 0 0 {name=l17 lab=vss}
C {lab_pin.sym} -220 -110 0 1 {name=l18 lab=arm}
C {lab_pin.sym} -220 -90 0 1 {name=l19 lab=clear}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=padp}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=padn}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=vddio}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=vss}
C {bsource.sym} -700 300 0 0 {name=btrim0 VAR=I FUNC="-1m * v(vdd) * (floor(trim_code / 1) - 2 * floor(trim_code / 2))"}
C {lab_pin.sym} -700 270 0 0 {name=l30 lab=trim[0]}
C {lab_pin.sym} -700 330 0 0 {name=l40 lab=vss}
C {bsource.sym} -600 300 0 0 {name=btrim1 VAR=I FUNC="-1m * v(vdd) * (floor(trim_code / 2) - 2 * floor(trim_code / 4))"}
C {lab_pin.sym} -600 270 0 0 {name=l31 lab=trim[1]}
C {lab_pin.sym} -600 330 0 0 {name=l41 lab=vss}
C {bsource.sym} -500 300 0 0 {name=btrim2 VAR=I FUNC="-1m * v(vdd) * (floor(trim_code / 4) - 2 * floor(trim_code / 8))"}
C {lab_pin.sym} -500 270 0 0 {name=l32 lab=trim[2]}
C {lab_pin.sym} -500 330 0 0 {name=l42 lab=vss}
C {bsource.sym} -400 300 0 0 {name=btrim3 VAR=I FUNC="-1m * v(vdd) * (floor(trim_code / 8) - 2 * floor(trim_code / 16))"}
C {lab_pin.sym} -400 270 0 0 {name=l33 lab=trim[3]}
C {lab_pin.sym} -400 330 0 0 {name=l43 lab=vss}
C {bsource.sym} -300 300 0 0 {name=btrim4 VAR=I FUNC="-1m * v(vdd) * (floor(trim_code / 16) - 2 * floor(trim_code / 32))"}
C {lab_pin.sym} -300 270 0 0 {name=l34 lab=trim[4]}
C {lab_pin.sym} -300 330 0 0 {name=l44 lab=vss}
C {bsource.sym} -200 300 0 0 {name=btrim5 VAR=I FUNC="-1m * v(vdd) * (floor(trim_code / 32) - 2 * floor(trim_code / 64))"}
C {lab_pin.sym} -200 270 0 0 {name=l35 lab=trim[5]}
C {lab_pin.sym} -200 330 0 0 {name=l45 lab=vss}
C {res.sym} -700 450 0 0 {name=rtrim0 value=1k}
C {lab_pin.sym} -700 420 0 0 {name=l50 lab=trim[0]}
C {lab_pin.sym} -700 480 0 0 {name=l60 lab=vss}
C {res.sym} -600 450 0 0 {name=rtrim1 value=1k}
C {lab_pin.sym} -600 420 0 0 {name=l51 lab=trim[1]}
C {lab_pin.sym} -600 480 0 0 {name=l61 lab=vss}
C {res.sym} -500 450 0 0 {name=rtrim2 value=1k}
C {lab_pin.sym} -500 420 0 0 {name=l52 lab=trim[2]}
C {lab_pin.sym} -500 480 0 0 {name=l62 lab=vss}
C {res.sym} -400 450 0 0 {name=rtrim3 value=1k}
C {lab_pin.sym} -400 420 0 0 {name=l53 lab=trim[3]}
C {lab_pin.sym} -400 480 0 0 {name=l63 lab=vss}
C {res.sym} -300 450 0 0 {name=rtrim4 value=1k}
C {lab_pin.sym} -300 420 0 0 {name=l54 lab=trim[4]}
C {lab_pin.sym} -300 480 0 0 {name=l64 lab=vss}
C {res.sym} -200 450 0 0 {name=rtrim5 value=1k}
C {lab_pin.sym} -200 420 0 0 {name=l55 lab=trim[5]}
C {lab_pin.sym} -200 480 0 0 {name=l65 lab=vss}
