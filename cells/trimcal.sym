v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 -70 60 70 60 {}
L 4 -70 -60 -70 60 {}
L 4 70 -60 70 60 {}
L 4 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=clk dir=in}
T {clk} -65 -44 0 0 0.2 0.2 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=cal dir=in}
T {cal} -65 -24 0 0 0.2 0.2 {}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=rst_b dir=in}
T {rst_b} -65 -4 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=tio[5:0] dir=in}
T {tio[5:0]} -65 16 0 0 0.2 0.2 {}
L 4 -90 40 -70 40 {}
B 5 -92.5 37.5 -87.5 42.5 {name=vdd_ok dir=in}
T {vdd_ok} -65 36 0 0 0.2 0.2 {}
L 4 70 -40 90 -40 {}
B 5 87.5 -42.5 92.5 -37.5 {name=slow dir=out}
T {slow} 65 -44 0 1 0.2 0.2 {}
L 4 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=vddio dir=inout}
T {vddio} 65 -24 0 1 0.2 0.2 {}
L 4 70 0 90 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=vdd dir=inout}
T {vdd} 65 -4 0 1 0.2 0.2 {}
L 4 70 20 90 20 {}
B 5 87.5 17.5 92.5 22.5 {name=vss dir=inout}
T {vss} 65 16 0 1 0.2 0.2 {}
T {@symname} -65 -74 0 0 0.2 0.2 {}
T {@name} -65 64 0 0 0.2 0.2 {}
