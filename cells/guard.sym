v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -110 70 -110 {}
L 4 -70 110 70 110 {}
L 4 -70 -110 -70 110 {}
L 4 70 -110 70 110 {}
L 4 -90 -90 -70 -90 {}
B 5 -92.5 -92.5 -87.5 -87.5 {name=padp dir=inout}
T {padp} -65 -94 0 0 0.2 0.2 {}
L 4 -90 -70 -70 -70 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=padn dir=inout}
T {padn} -65 -74 0 0 0.2 0.2 {}
L 4 -90 -50 -70 -50 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=clk dir=in}
T {clk} -65 -54 0 0 0.2 0.2 {}
L 4 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=en dir=in}
T {en} -65 -34 0 0 0.2 0.2 {}
L 4 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=trim[5:0] dir=in}
T {trim[5:0]} -65 -14 0 0 0.2 0.2 {}
L 4 -90 10 -70 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=cal dir=in}
T {cal} -65 6 0 0 0.2 0.2 {}
L 4 -90 30 -70 30 {}
B 5 -92.5 27.5 -87.5 32.5 {name=arm dir=in}
T {arm} -65 26 0 0 0.2 0.2 {}
L 4 -90 50 -70 50 {}
B 5 -92.5 47.5 -87.5 52.5 {name=clear dir=in}
T {clear} -65 46 0 0 0.2 0.2 {}
L 4 70 -90 90 -90 {}
B 5 87.5 -92.5 92.5 -87.5 {name=slow dir=out}
T {slow} 65 -94 0 1 0.2 0.2 {}
L 4 70 -70 90 -70 {}
B 5 87.5 -72.5 92.5 -67.5 {name=vddio dir=inout}
T {vddio} 65 -74 0 1 0.2 0.2 {}
L 4 70 -50 90 -50 {}
B 5 87.5 -52.5 92.5 -47.5 {name=vdd dir=inout}
T {vdd} 65 -54 0 1 0.2 0.2 {}
L 4 70 -30 90 -30 {}
B 5 87.5 -32.5 92.5 -27.5 {name=vss dir=inout}
T {vss} 65 -34 0 1 0.2 0.2 {}
T {@symname} -65 -124 0 0 0.2 0.2 {}
T {@name} -65 114 0 0 0.2 0.2 {}
