v {xschem version=3.4.5 file_version=1.2}
K {type=primitive
format="@name @pinlist @fill"
template="name=xdut fill=pad_fill_none"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=padp dir=inout}
T {padp} -55 -24 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=padn dir=inout}
T {padn} -55 16 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vddio dir=inout}
T {vddio} 55 -24 0 1 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=vdd dir=inout}
T {vdd} 55 -4 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
T {vss} 55 16 0 1 0.2 0.2 {}
T {@fill} -55 -54 0 0 0.2 0.2 {}
T {@name} -55 44 0 0 0.2 0.2 {}
