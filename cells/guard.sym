v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -100 70 -100 {}
L 4 -70 100 70 100 {}
L 4 -70 -100 -70 100 {}
L 4 70 -100 70 100 {}
L 4 -90 -80 -70 -80 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=padp dir=inout}
T {padp} -65 -84 0 0 0.2 0.2 {}
L 4 -90 -60 -70 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=padn dir=inout}
T {padn} -65 -64 0 0 0.2 0.2 {}
L 4 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=clk dir=in}
T {clk} -65 -44 0 0 0.2 0.2 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=en dir=in}
T {en} -65 -24 0 0 0.2 0.2 {}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=trim[5:0] dir=in}
T {trim[5:0]} -65 -4 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=cal dir=in}
T {cal} -65 16 0 0 0.2 0.2 {}
L 4 -90 40 -70 40 {}
B 5 -92.5 37.5 -87.5 42.5 {name=ibias_det dir=in}
T {ibias_det} -65 36 0 0 0.2 0.2 {}
L 4 -90 60 -70 60 {}
B 5 -92.5 57.5 -87.5 62.5 {name=driven dir=in}
T {driven} -65 56 0 0 0.2 0.2 {}
L 4 -90 80 -70 80 {}
B 5 -92.5 77.5 -87.5 82.5 {name=pgood dir=in}
T {pgood} -65 76 0 0 0.2 0.2 {}
L 4 70 -80 90 -80 {}
B 5 87.5 -82.5 92.5 -77.5 {name=slow dir=out}
T {slow} 65 -84 0 1 0.2 0.2 {}
L 4 70 -60 90 -60 {}
B 5 87.5 -62.5 92.5 -57.5 {name=vddio dir=inout}
T {vddio} 65 -64 0 1 0.2 0.2 {}
L 4 70 -40 90 -40 {}
B 5 87.5 -42.5 92.5 -37.5 {name=vdd dir=inout}
T {vdd} 65 -44 0 1 0.2 0.2 {}
L 4 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=vss dir=inout}
T {vss} 65 -24 0 1 0.2 0.2 {}
T {@symname} -65 -114 0 0 0.2 0.2 {}
T {@name} -65 104 0 0 0.2 0.2 {}
