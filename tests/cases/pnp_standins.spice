* Each emitter group is one ideal diode from its emitter to b, with the
* saturation current is times its area, the emission coefficient n and a
* series resistance rs over its area.

.subckt pnp_bias_small ea eb b vss
.model dsmall d is={small_is} n={small_n} rs={small_rs}
dunit ea b dsmall area={small_unit}
dgroup eb b dsmall area={small_group}
.ends

.subckt pnp_bias_large ea eb b vss
.model dlarge d is={large_is} n={large_n} rs={large_rs}
dunit ea b dlarge area={large_unit}
dgroup eb b dlarge area={large_group}
.ends
