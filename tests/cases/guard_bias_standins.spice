* The bias block and the trim code's level shifters as stand-ins, for test
* decks of the whole guard that exercise the other blocks. The detector
* diode is fed 5 uA, and pgood and vdd_ok sit at vddio and pgood_lv at vdd
* through 100 kohm, so a source on one of those nodes can override it.

.subckt trim_shift trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] vdd_ok tio[5] tio[4] tio[3] tio[2] tio[1] tio[0] vddio vdd vss
rtio5 tio[5] vss 100k
rtio4 tio[4] vss 100k
rtio3 tio[3] vss 100k
rtio2 tio[2] vss 100k
rtio1 tio[1] vss 100k
rtio0 tio[0] vss 100k
.ends

.subckt bias en tio[5] tio[4] tio[3] tio[2] tio[1] tio[0] ibias_det pgood pgood_lv vdd_ok vddio vdd vss
ibias ibias_det vss 5u
rpgood pgood vddio 100k
rpgood_lv pgood_lv vdd 100k
rvdd_ok vdd_ok vddio 100k
.ends

