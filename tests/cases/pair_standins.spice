* Each side takes a share of the current that the tail pushes into s. The
* shares are equal where v(ga) - v(gb) equals the offset, and also at
* 1/sqrt(fold) either side of fold_at when fold is not zero. leak sends that
* fraction of the tail current to ground.

.subckt centroid_pair_small ga gb da db s
bda s da i = 1e-4 * (v(s) - 1) * (1 - {small_leak}) * 0.5 * (1 - tanh((v(ga, gb) - {small_offset}) * (1 - {small_fold} * (v(ga, gb) - {small_fold_at}) * (v(ga, gb) - {small_fold_at})) / 0.02))
bdb s db i = 1e-4 * (v(s) - 1) * (1 - {small_leak}) * 0.5 * (1 + tanh((v(ga, gb) - {small_offset}) * (1 - {small_fold} * (v(ga, gb) - {small_fold_at}) * (v(ga, gb) - {small_fold_at})) / 0.02))
bleak s 0 i = 1e-4 * (v(s) - 1) * {small_leak}
.ends

.subckt centroid_pair_large ga gb da db s
bda s da i = 1e-4 * (v(s) - 1) * (1 - {large_leak}) * 0.5 * (1 - tanh((v(ga, gb) - {large_offset}) * (1 - {large_fold} * (v(ga, gb) - {large_fold_at}) * (v(ga, gb) - {large_fold_at})) / 0.02))
bdb s db i = 1e-4 * (v(s) - 1) * (1 - {large_leak}) * 0.5 * (1 + tanh((v(ga, gb) - {large_offset}) * (1 - {large_fold} * (v(ga, gb) - {large_fold_at}) * (v(ga, gb) - {large_fold_at})) / 0.02))
bleak s 0 i = 1e-4 * (v(s) - 1) * {large_leak}
.ends
