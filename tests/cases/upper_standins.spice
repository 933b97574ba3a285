* The guard holds only the upper block. Each output of the stand-in upper
* is a Schmitt trigger: it crosses half of vddio when its pad passes rise_p
* (rise_n) going up and fall_p (fall_n) going down, the threshold being
* chosen by a copy of the output lagged by 1 ns. cross_p and cross_n add
* the other pad to each detector's input, gate_p and gate_n scale each
* output, and level_p and level_n are the least each output falls to, all
* as fractions of vddio. The block draws i_se0 from vddio, plus i_padp and
* i_padn as the pads reach 3.3 V.

.subckt guard padp padn clk en trim5 trim4 trim3 trim2 trim1 trim0 cal arm clear slow vddio vdd vss
xupper padp padn high_p high_n driven vddio vss upper
rslow slow vss 1meg
.ends

.subckt upper padp padn high_p high_n driven vddio vss
bhigh_p high_p vss v = v(vddio, vss) * max({level_p}, {gate_p} * 0.5 * (1 + tanh((v(padp, vss) + {cross_p} * v(padn, vss)
+ - (v(state_p, vss) > 0.5 ? {fall_p} : {rise_p})) / 1m)))
bhigh_n high_n vss v = v(vddio, vss) * max({level_n}, {gate_n} * 0.5 * (1 + tanh((v(padn, vss) + {cross_n} * v(padp, vss)
+ - (v(state_n, vss) > 0.5 ? {fall_n} : {rise_n})) / 1m)))
bcopy_p copy_p vss v = v(high_p, vss) / max(v(vddio, vss), 0.1)
rlag_p copy_p state_p 1k
clag_p state_p vss 1p
bcopy_n copy_n vss v = v(high_n, vss) / max(v(vddio, vss), 0.1)
rlag_n copy_n state_n 1k
clag_n state_n vss 1p
bdriven driven vss v = max(v(high_p, vss), v(high_n, vss))
bsupply vddio vss i = {i_se0} + ({i_padp} * v(padp, vss) + {i_padn} * v(padn, vss)) / 3.3
.ends
