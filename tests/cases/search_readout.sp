search readout, parameter, slow and supply only
.param trim_code=32
.csparam trim_code_set={trim_code}
.param slow_above=26

vdd vdd 0 1.8
bslow slow 0 v = trim_code > slow_above ? v(vdd) : 0

.control
set num_threads=1
set trim_slow = "v(slow)"
set trim_tran = "tran 1n 10n"
let trim_high = 1.8
.endc

.include benches/trimcal/search.control

.end
