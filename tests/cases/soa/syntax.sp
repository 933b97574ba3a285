netlist syntax as ngspice reads it
* a comment line
.param wide=2
.option scale=1e-6
.global vdd
.subckt pair a b params: w=1
xm1 a b 0
* a comment inside a continued line
+ 0 sky130_fd_pr__nfet_01v8 w={w} l = 0.15 $ inline comment
vx vdd 0 1.8
.ends pair
XDUT PADP GATE PAIR w=wide ; trailing comment
mn padn gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.control
zbogus this line would not parse outside .control
.endc
.tran 10p 2n
.end
zafter nor this one after .end
