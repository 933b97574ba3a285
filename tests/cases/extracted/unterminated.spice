* signoff's cells, cut short
.subckt cell_b p q
r1 p q 2k
