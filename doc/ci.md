# CI time

CI runs `bash .ci/run` from a fresh clone. It builds the eighteen library layouts and their netlists, netlists the six library testbenches and the system testbench, runs the tcltest suite and then `signoff run signoff/primitives.toml`.

Both runs below were made at commit 65d6b60 on this machine (8 cores, AMD EPYC), from a fresh clone with an empty HOME. The two-CPU run was started as `taskset -c 0,1 bash .ci/run`, so every process it started was held to two cores. Both ended with "148 passed, 0 failed" and SIGNOFF PASS.

| Run | Wall time | CPU time (user + sys) |
| --- | --- | --- |
| 8 cores | 73.4 s | 225.3 s |
| 2 CPUs | 136.6 s | 229.9 s |

The full primitives sign-off alone, `signoff run signoff/primitives.toml` run again in each of those clones after CI had built them, took 42.0 s of wall time (209.9 s of CPU) on 8 cores and 103.4 s (202.4 s of CPU) on 2 CPUs.

Time of each signoff check within CI, as signoff printed it:

| Check | 8 cores | 2 CPUs |
| --- | --- | --- |
| lock | not applicable, signoff found no locked folder beside the clone | the same |
| drc (18 cells, Magic and KLayout) | 10 s | 13 s |
| lvs (18 cells) | 3 s | 30 s |
| pex (18 cells, the mirrors and trim strings with wiring resistance) | 6 s | 29 s |
| spec (ratioed, mirror, trim and pnp testbenches at 3 corners, pair and mim testbenches at 40 samples) | 37 s | 97 s |

On two CPUs the checks overlap, so their times add up to more than the run. The build before signoff (eighteen Magic runs and the xschem runs) and the 144 test cases take the rest.

Earlier runs of the same kind:

| Commit | Cells | Library testbenches | Test cases | 8 cores, wall (CPU) | 2 CPUs, wall (CPU) |
| --- | --- | --- | --- | --- | --- |
| 19f6024 | 6 | 1 | 91 | 23.5 s (36.3 s) | 22.0 s (28.9 s) |
| f353b59 | 10 | 3 | 107 | 36.4 s (87.9 s) | 52.0 s (82.2 s) |
| c3fbdc1 | 14 | 5 | 124 | 57.5 s (182.6 s) | 100.5 s (171.2 s) |

## System testbench

The system testbench is not run by signoff in CI. Its decks were timed at tt with 4 ns edges and rtx = 45 ohm, as ngspice runs of the decks that `signoff sim signoff/system.toml BENCH --corner tt --at trise=4n` wrote, at commit 36cf35f. Each figure is the median CPU time (user + sys) of five runs on one core, with the PDK models loaded.

| Deck | Transient | CPU time |
| --- | --- | --- |
| eop, stand-in | 908.7 ns | 1.2 s |
| jk, stand-in | 2.82 us | 3.7 s |
| eop, nothing at the pads | 908.7 ns | 0.6 s |
| jk, nothing at the pads | 2.82 us | 1.5 s |

The SOA post script adds 0.25 s to an eop run and 0.9 s to a jk run. The whole `make bench` (72 runs) took 37.8 s of wall time and 168 s of CPU on 8 cores. The plan expects the extracted guard at 1 to 2 minutes per eop transient, so the stand-in's second says nothing yet about the guard's own cost.

Against the plan's budget of about 100 CPU minutes, CI so far takes about four CPU minutes.
