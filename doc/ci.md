# CI time

CI runs `bash .ci/run` from a fresh clone. It builds the eighteen library layouts, the guard's four drawn cells (two detectors, the comparator's pair and load) and every netlist, netlists the library testbenches, the trip, cmp and upper testbenches and the system testbench with its guard decks, runs the tcltest suite, and then `signoff run signoff/primitives.toml` and `signoff run signoff/guard.toml`. The guard's run ends SIGNOFF OPEN, because every row it cannot judge yet is on signoff/pending.

At commit cb7e9ad, with the upper detectors and the comparator in the guard and the cmp and upper testbenches added, one run on this machine (8 cores, from a fresh clone with an empty HOME, `bash .ci/run`) took 799.5 s of wall time and 2937.6 s of CPU and ended with "373 passed, 0 failed". In it the guard's spec check took 294 s and its faults check 70 s. The 40 comparator samples run the whole guard on ideal sources at DC and one short transient each. The two-CPU run was not repeated at this commit, and this run was not checked for other load on the machine.

The runs below were made at commit 7a8470f on this machine (8 cores, AMD EPYC), from a fresh clone with an empty HOME. The two-CPU run was started as `taskset -c 0,1 bash .ci/run`, so every process it started was held to two cores. Both ended with "240 passed, 0 failed".

| Run | Wall time | CPU time (user + sys) |
| --- | --- | --- |
| 8 cores | 268.1 s | 1204.4 s |
| 2 CPUs | 635.0 s | 1129.3 s |

Time of each signoff check within CI, as signoff printed it:

| Check | 8 cores | 2 CPUs |
| --- | --- | --- |
| primitives: lock | 0 s | 0 s |
| primitives: drc (18 cells, Magic and KLayout) | 10 s | 10 s |
| primitives: lvs (18 cells) | 3 s | 25 s |
| primitives: pex (18 cells, the mirrors and trim strings with wiring resistance) | 5 s | 25 s |
| primitives: spec (ratioed, mirror, trim and pnp testbenches at 3 corners, pair and mim testbenches at 40 samples) | 35 s | 82 s |
| guard: drc, lvs and pex (the two detector cells) | 6 s | 7 s |
| guard: spec (trip at 3 corners and 40 samples, eop at 3 corners and 2 rise times, jk at 3 corners) | 109 s | 395 s |
| guard: faults (ratios_swapped, rebuilt and judged on jk at 3 corners) | 31 s | 59 s |

On two CPUs the checks overlap, so their times add up to more than the run. The build before signoff and the 230 test cases take the rest.

The trip testbench first swept each pad from 3.3 V to 0 V in 1 mV steps. Under signoff its mismatch samples needed gmin stepping at many points and took about 45 s each on two cores, so CI took 667.4 s of wall time (3667.6 s of CPU) on 8 cores at commit e1a529e and 1608.1 s (3041.5 s of CPU) on 2 CPUs at commit ba07cf1. A 10 mV sweep followed by a 0.5 mV sweep around each crossing gives the same trips and brought CI to the times above. At ba07cf1 the jk guard deck also went from a 20 ps to a 50 ps largest step, which halved its run.

Earlier runs of the same kind:

| Commit | Cells | Library testbenches | Test cases | 8 cores, wall (CPU) | 2 CPUs, wall (CPU) |
| --- | --- | --- | --- | --- | --- |
| 19f6024 | 6 | 1 | 91 | 23.5 s (36.3 s) | 22.0 s (28.9 s) |
| f353b59 | 10 | 3 | 107 | 36.4 s (87.9 s) | 52.0 s (82.2 s) |
| c3fbdc1 | 14 | 5 | 124 | 57.5 s (182.6 s) | 100.5 s (171.2 s) |
| 65d6b60 | 18 | 6 | 145 | 73.4 s (225.3 s) | 136.6 s (229.9 s) |

## System testbench

The disabled decks of the system testbench are not run by signoff in CI. They were timed at tt with 4 ns edges and rtx = 45 ohm, as ngspice runs of the decks that `signoff sim signoff/system.toml BENCH --corner tt --at trise=4n` wrote, at commit 36cf35f. Each figure is the median CPU time (user + sys) of five runs on one core, with the PDK models loaded.

| Deck | Transient | CPU time |
| --- | --- | --- |
| eop, stand-in | 908.7 ns | 1.2 s |
| jk, stand-in | 2.82 us | 3.7 s |
| eop, nothing at the pads | 908.7 ns | 0.6 s |
| jk, nothing at the pads | 2.82 us | 1.5 s |

The SOA post script adds 0.25 s to an eop run and 0.9 s to a jk run. The whole `make bench` (72 runs) took 37.8 s of wall time and 168 s of CPU on 8 cores. The plan expects the extracted guard at 1 to 2 minutes per eop transient, so the stand-in's second says nothing yet about the guard's own cost.

The guard decks were timed once each as ngspice runs, alone on one core, of the decks that signoff wrote at tt with 4 ns edges in CI at commit e1a529e. The eop guard deck took 27.6 s of wall time for its 908.7 ns transient and two DC sweeps. The jk guard deck took 62.8 s with a 20 ps largest step and 27.4 s with 50 ps.

Against the plan's budget of about 100 CPU minutes, CI now takes about 20 CPU minutes, with only the detector and window in the guard.
