* extracted.tcl test bench
v1 a 0 1
x1 a b cell_a
x2 b 0 cell_b
.include benches/probe.control

.subckt cell_a p q
r1 p q 1k
.ends

.subckt cell_b p q
r1 p q 1k
.ends
.end
