* The output is the drawn ratio times the reference current, read through a
* resistor, times 1 + err / 100. err is a parabola in the headroom h about
* 2 V (a0 + a1 (h - 2) + a2 (h - 2)^2) and falls by knee percent below
* knee_at.

.subckt cascode_mirror_small iref vcasc iout vddio
rref vddio iref 100k
bout vddio iout i = 4 * v(vddio, iref) / 100k * (1 + ({small_a0} + {small_a1} * (v(vddio, iout) - 2) + {small_a2} * (v(vddio, iout) - 2) * (v(vddio, iout) - 2) - {small_knee} * 0.5 * (1 - tanh((v(vddio, iout) - {small_knee_at}) / 0.001))) / 100)
.ends

.subckt cascode_mirror_large iref vcasc iout vss
rref iref vss 10k
bout iout vss i = 20 * v(iref, vss) / 10k * (1 + ({large_a0} + {large_a1} * (v(iout, vss) - 2) + {large_a2} * (v(iout, vss) - 2) * (v(iout, vss) - 2) - {large_knee} * 0.5 * (1 - tanh((v(iout, vss) - {large_knee_at}) / 0.001))) / 100)
.ends
