* signoff's cells
.subckt cell_b p q
r1 p q 2k
.ends cell_b
