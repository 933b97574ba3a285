* The ratioed node of the guard as a ramp from np_low to np_high at np_slope
* V/ns, starting at 12 ns.

.subckt guard padp padn clk en trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] cal arm clear slow vddio vdd vss
xdet vss det_standin
.ends

.subckt det_standin vss
vnp np vss pwl(0 {np_low} 12n {np_low} {12n + (np_high - np_low) / np_slope * 1n} {np_high})
.ends
