v {xschem version=3.4.5 file_version=1.2}
K {type=primitive
format="@name @pinlist fsm_timing"
template="name=xfsm"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=arm dir=out}
T {arm} 55 -14 0 1 0.2 0.2 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=clear dir=out}
T {clear} 55 6 0 1 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vss dir=inout}
T {vss} -55 -14 0 0 0.2 0.2 {}
T {fsm_timing} -55 -44 0 0 0.2 0.2 {}
T {@name} -55 34 0 0 0.2 0.2 {}
