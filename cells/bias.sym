v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 -60 90 60 90 {}
L 4 -60 -90 -60 90 {}
L 4 60 -90 60 90 {}
L 4 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=en dir=in}
T {en} -55 -74 0 0 0.2 0.2 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=tio[5:0] dir=in}
T {tio[5:0]} -55 -54 0 0 0.2 0.2 {}
L 4 60 -70 80 -70 {}
B 5 77.5 -72.5 82.5 -67.5 {name=ibias_det dir=inout}
T {ibias_det} 55 -74 0 1 0.2 0.2 {}
L 4 60 -50 80 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=pgood dir=out}
T {pgood} 55 -54 0 1 0.2 0.2 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=pgood_lv dir=out}
T {pgood_lv} 55 -34 0 1 0.2 0.2 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=vdd_ok dir=out}
T {vdd_ok} 55 -14 0 1 0.2 0.2 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=vddio dir=inout}
T {vddio} 55 6 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=vdd dir=inout}
T {vdd} 55 26 0 1 0.2 0.2 {}
L 4 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=vss dir=inout}
T {vss} 55 46 0 1 0.2 0.2 {}
T {@symname} -55 -104 0 0 0.2 0.2 {}
T {@name} -55 94 0 0 0.2 0.2 {}
