v {xschem version=3.4.5 file_version=1.2}
K {type=transmission_line
format="@name @pinlist @model"
template="name=O1 model=line"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 20 60 20 {}
A 4 -60 0 20 90 180 {}
A 4 60 0 20 270 180 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=nap dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=nam dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=nbp dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=nbm dir=inout}
T {@name @model} -50 -40 0 0 0.2 0.2 {}
