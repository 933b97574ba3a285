* Pad capacitance of the stand-in at 12 MHz, pad at 0 V and at vddio
xfill pad padn vddio vdd 0 pad_fill_standin
vpad pad 0 dc 0 ac 1
vpadn padn 0 0
vvddio vddio 0 {vddio}
vvdd vdd 0 {vdd}
.csparam vddio_v={vddio}

.control
set num_threads=1
ac lin 1 12meg 12meg
let c_low = -imag(i(vpad)) / (2 * pi * 12e6) * 1e12
set c_low = "$&c_low"
alter vpad dc = $&vddio_v
ac lin 1 12meg 12meg
let c_high = -imag(i(vpad)) / (2 * pi * 12e6) * 1e12
echo "c_low_pf = $c_low"
echo "c_high_pf = $&c_high"
.endc
.end
