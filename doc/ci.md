# CI time

CI runs `bash .ci/run` from a fresh clone. It builds the six library layouts and their netlists, netlists the detector testbench, runs the tcltest suite and then `signoff run signoff/primitives.toml`.

Both runs below were made at commit 6983542 on this machine (8 cores, AMD EPYC), from a fresh clone with an empty HOME. The two-CPU run was started as `taskset -c 0,1 bash .ci/run`, so every process it started was held to two cores.

| Run | Wall time | CPU time (user + sys) |
| --- | --- | --- |
| 8 cores | 14.4 s | 28.4 s |
| 2 CPUs | 14.9 s | 22.0 s |

Time of each signoff check, as signoff printed it:

| Check | 8 cores | 2 CPUs |
| --- | --- | --- |
| lock | 0 s | 0 s |
| drc (6 cells, Magic and KLayout) | 4 s | 5 s |
| lvs (6 cells) | 1 s | 3 s |
| pex (6 cells) | 1 s | 3 s |
| spec (ratioed testbench, 3 corners) | 4 s | 8 s |

The build before signoff (six Magic runs, seven xschem runs) and the seven test cases take the rest, about 5 s. One corner of the ratioed testbench takes about 4.3 s of CPU including the extraction of both cells, of which the ngspice run is about 1.3 s.

Against the plan's budget of about 100 CPU minutes, this issue's part is under half a CPU minute.
