* cell_a as extracted, low
.subckt cell_a p q
R0 p q 0.5k
.ends cell_a
