* Each group is one capacitor from its top plate to bot. A group set to zero
* is left open.

.subckt mim_array_small ca cb bot
ca ca bot {small_a}
cb cb bot {small_b}
.ends

.subckt mim_array_large ca cb cc cd bot
ca ca bot {large_a}
cb cb bot {large_b}
cc cc bot {large_c}
cd cd bot {large_d}
.ends
