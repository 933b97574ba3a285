* cell_a as extracted
.subckt cell_a p q
R0 p q 3k
.ends cell_a
