* While the input falls, the switching point moves down by the shift, so the
* delay grows by shift / slope and the two ramps give different answers.

.subckt ratioed_inverter_small in vbp out vddio vss
tline in vss late vss z0=50 td={small_delay}
rend late vss 50
bfall falling vss v = 0.5 * (1 - tanh((ddt(v(late, vss)) * 1e-9 + 0.05) / 0.01))
bout out vss v = v(vddio, vss) * 0.5 * (1 - tanh((v(late, vss) + {small_shift} * v(falling, vss) - {small_trip}) / 0.005))
.ends

.subckt ratioed_inverter_large in out vddio vss
tline in vss late vss z0=50 td={large_delay}
rend late vss 50
bfall falling vss v = 0.5 * (1 - tanh((ddt(v(late, vss)) * 1e-9 + 0.05) / 0.01))
bout out vss v = v(vddio, vss) * 0.5 * (1 - tanh((v(late, vss) + {large_shift} * v(falling, vss) - {large_trip}) / 0.005))
.ends
