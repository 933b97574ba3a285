v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xchannel"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=tx_p dir=in}
T {tx_p} -55 -24 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=tx_n dir=in}
T {tx_n} -55 16 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=pad_p dir=inout}
T {pad_p} 55 -24 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=pad_n dir=inout}
T {pad_n} 55 16 0 1 0.2 0.2 {}
T {@symname} -55 -54 0 0 0.2 0.2 {}
T {@name} -55 44 0 0 0.2 0.2 {}
