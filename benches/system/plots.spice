* Pad waveforms of the disabled reference for doc/bench.md
* Run by `make plots` in build/plots after signoff sim has run the stand-in
* decks at tt with 4 ns edges.

.control
set hcopydevtype=svg
set svg_intopts = ( 1000 560 16 0 1 2 0 )
set color0=white
set color1=black

load ../signoff/system.sim.eop_standin/spec/eop_standin/tt_trise_4n/soa.raw
hardcopy scenario1.svg v(padp) v(padn) xlimit 40n 160n ylimit -1.2 4.4 title 'Scenario 1: J to SE0 at 50 ns, stand-in, tt, 4 ns'
hardcopy scenario2.svg v(padp) v(padn) xlimit 205n 325n ylimit -1.2 4.4 title 'Scenario 2: SE0 to J at 216.7 ns, stand-in, tt, 4 ns'

load ../signoff/system.sim.jk_standin/spec/jk_standin/tt_trise_4n/soa.raw
hardcopy traffic.svg v(padp) v(padn) ylimit -1.2 4.4 title 'J/K traffic, 32 bits at 12 Mb/s, stand-in, tt, 4 ns'
.endc
.end
