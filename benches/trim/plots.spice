* Resistance against code of both trim strings for doc/library.md
* Run by `make trim-plot` in build/trim_plot after signoff sim has run the
* trim testbench at the three corners.

.control
set hcopydevtype=svg
set svg_intopts = ( 1000 560 16 0 1 2 0 )
set color0=white
set color1=black

load tt/trim_codes.raw
load ss_cold_low/trim_codes.raw
load ff_hot_high/trim_codes.raw

* The curves are gathered in one plot whose scale is the code.
setplot new
let code = vector(64)
setscale code
let small_tt = dc1.r_small_low / 1k
let small_ss_cold_low = dc2.r_small_low / 1k
let small_ff_hot_high = dc3.r_small_low / 1k
let large_tt = dc1.r_large_low / 1k
let large_ss_cold_low = dc2.r_large_low / 1k
let large_ff_hot_high = dc3.r_large_low / 1k
hardcopy trim_codes.svg small_tt small_ss_cold_low small_ff_hot_high large_tt large_ss_cold_low large_ff_hot_high xlabel code ylabel 'resistance (kohm)' title 'Trim strings, extracted, 1 uA'
.endc
.end
