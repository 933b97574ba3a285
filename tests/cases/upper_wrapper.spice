* The guard holds only the upper block, which is the bench's own copy of
* the schematic netlist.

.subckt guard padp padn clk en trim5 trim4 trim3 trim2 trim1 trim0 cal arm clear slow vddio vdd vss
xupper padp padn high_p high_n driven vddio vss upper
rslow slow vss 1meg
.ends
