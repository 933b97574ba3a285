* The string reads the code from its bits and holds
* unit (head + slope c + dev1 u(c - at1) + dev2 u(c - at2)) between a and b,
* where c is the code, or 63 minus the code when reverse is 1. Each dev adds
* that many LSB to the step into its code.

.func tcode(b0, b1, b2, b3, b4, b5, rail) {u(b0 - rail / 2) + 2 * u(b1 - rail / 2) + 4 * u(b2 - rail / 2)
+ + 8 * u(b3 - rail / 2) + 16 * u(b4 - rail / 2) + 32 * u(b5 - rail / 2)}
.func teff(c, reverse) {c + reverse * (63 - 2 * c)}
.func tres(c, unit, head, slope, at1, dev1, at2, dev2) {unit * (head + slope * c + dev1 * u(c - at1 + 0.5) + dev2 * u(c - at2 + 0.5))}

.subckt trim_string_small a b t0 t1 t2 t3 t4 t5 vddio vss
bres a b i = v(a, b) / tres(teff(tcode(v(t0), v(t1), v(t2), v(t3), v(t4), v(t5), v(vddio)), {small_reverse}),
+ {small_unit}, {small_head}, {small_slope}, {small_at1}, {small_dev1}, {small_at2}, {small_dev2})
.ends

.subckt trim_string_large a b t0 t1 t2 t3 t4 t5 vddio vss
bres a b i = v(a, b) / tres(teff(tcode(v(t0), v(t1), v(t2), v(t3), v(t4), v(t5), v(vddio)), {large_reverse}),
+ {large_unit}, {large_head}, {large_slope}, {large_at1}, {large_dev1}, {large_at2}, {large_dev2})
.ends
