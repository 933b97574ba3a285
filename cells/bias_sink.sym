v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=iref dir=inout}
T {iref} 55 -34 0 1 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vcasc dir=in}
T {vcasc} -55 -34 0 0 0.2 0.2 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=iout dir=inout}
T {iout} 55 -14 0 1 0.2 0.2 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=vss dir=inout}
T {vss} 55 6 0 1 0.2 0.2 {}
T {@symname} -55 -64 0 0 0.2 0.2 {}
T {@name} -55 54 0 0 0.2 0.2 {}
