search fake trim replica
* slow is high when the code read back from the trim bits is above
* slow_above, at slow_high_level, and otherwise at slow_low_level. It shows
* the opposite verdict until 8 ns of the 10 ns run, so only a reading at the
* end of the run is right.
.param trim_code=32
.csparam trim_code_set={trim_code}
.param supply=1.8 slow_above=40 slow_high_level=1.8 slow_low_level=0

vdd vdd 0 {supply}
vtrim0 trim0 0 {supply * (floor(trim_code / 1) - 2 * floor(trim_code / 2))}
vtrim1 trim1 0 {supply * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim2 trim2 0 {supply * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim3 trim3 0 {supply * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vtrim4 trim4 0 {supply * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vtrim5 trim5 0 {supply * (floor(trim_code / 32) - 2 * floor(trim_code / 64))}

bcode code 0 v = u(v(trim0) - v(vdd) / 2) + 2 * u(v(trim1) - v(vdd) / 2) + 4 * u(v(trim2) - v(vdd) / 2)
+ + 8 * u(v(trim3) - v(vdd) / 2) + 16 * u(v(trim4) - v(vdd) / 2) + 32 * u(v(trim5) - v(vdd) / 2)
bslow slow 0 v = (v(code) > slow_above) == (time > 8n) ? slow_high_level : slow_low_level

.control
set num_threads=1
set trim_slow = "v(slow)"
set trim_tran = "tran 1n 10n"
let trim_high = 1.8
.endc

.include benches/trimcal/search.control

.control
op
echo "final_code = $&v(code)"
echo "found_code = $&trim_code_found"
.endc

.end
