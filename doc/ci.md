# CI time

CI runs `bash .ci/run` from a fresh clone. It builds the eighteen library layouts, the guard's four drawn cells and every netlist and testbench, runs the tcltest suites, and then `signoff run signoff/primitives.toml` and `signoff run signoff/guard.toml`. The guard's run ends SIGNOFF OPEN, because every row it cannot judge yet is on signoff/pending.

CI must end within 60 minutes on a 2-core machine, and we keep `.ci/run` under 45 minutes held to two CPUs.

## Runs at commit 69f88f8

Both runs were made on this machine (8 cores, AMD EPYC, one thread a core) from a fresh clone with an empty HOME. The two-CPU run was started as `taskset -c 0,1 bash .ci/run`, so every process it started was held to two cores. Both ended with rc 0 and "383 passed, 0 failed" (373 test cases and 10 signoff PASS lines). While the two-CPU run was in its tests and its guard spec check, two scratch ngspice runs (the digital load study below) were held to cores 6 and 7.

| Run | Wall time | CPU time (user + sys) |
| --- | --- | --- |
| 8 cores | 492.2 s | 1877.4 s |
| 2 CPUs | 1087.4 s (18.1 min) | 2025.9 s (33.8 min) |
| 8 cores, commit e825826, before this change | 847.4 s | 3117.5 s |

A third run on 8 cores, at commit 6daf049 (the same circuits and testbenches, with the bench time limits of this note), ended green in 642.7 s of wall time and 2537.9 s of CPU. Its signoff runs were 30 to 50% slower than at 69f88f8, the longest eop run 146.1 s, so run times on this machine vary by that much from one run to the next, and the estimates below should be read with that spread.

The run at e825826 was made the same way, with the lock copied in, but in a clone under /tmp, beside which signoff found no lock folder, so its lock check printed N/A and compared nothing. In its report.json the guard's spec check failed on dribble_quiet alone outside the pending list, because that row had just entered the lock.

Where the two-CPU run spent its time, from the file times of its build folder and the times that signoff and the test runner print:

| Phase | Wall time |
| --- | --- |
| build (layouts, netlists, testbenches) | 14 s |
| tcltest suites, two at a time | about 230 s |
| `signoff run signoff/primitives.toml` | about 90 s |
| `signoff run signoff/guard.toml` | 754 s |

## Run at commit a7eb1e3

The connector case (tests/channel.test) runs the guard's eop deck once more, at tt with 20 ns edges and a 6 nH, 2 pF connector, through `signoff sim signoff/guard.toml eop`. In a two-CPU run of `.ci/run` from a fresh clone of a7eb1e3 with an empty HOME (`taskset -c 0,1`, while a channel survey ran on cores 2 to 7) the suite took 102.5 s beside the other suites, and the whole run took 1046.5 s of wall time (17.4 min) and 1954.7 s of CPU (32.6 min). It ended with rc 0 and "397 passed, 0 failed" (387 test cases and 10 signoff PASS lines). An earlier run of the same kind at ec80643, where the case ran through a copy of the eop bench, took 1126.3 s of wall time and 2106.3 s of CPU, with 106.1 s in the case. The channel survey (`make survey`, 30 eop runs) is not part of CI. It took about 9 minutes of wall time on six cores at a7eb1e3 (doc/bench.md, Stops of the guard's eop transient).

## Runs at commits 93a93ea and 8238286

The bias block, the trim code's level shifters and the RC replica made every step of a whole-guard run several times as costly. In a 300 ns transient of the guard alone at ff_hot_high (scratch decks, one thread, 15,021 time points, not kept) the guard of a857aba took 15 s, with the bias block and trim_shift 31 s, and with the replica as first drawn (16 hd cells, 298 transistors) about 96 s, of which the hd cells took 55 s of matrix load time. Levers applied, in the plan's order:

- the eop deck steps at most 50 ps, as the jk deck does, and sweeps its trips in 50 mV and then 1 mV steps (its skew stays at 10 mV and then 1 mV), about 320 DC points in place of 1,086;
- the unit devices of the strings' switches and of the reference core are single PDK devices with mult, 290 fewer BSIM4 instances;
- the replica's sequencer is a one-shot of six flops (196 hd transistors), and since 8238286 the replica is not in the top at all (doc/guard.md, Device stress of the standard cells);
- window.test and cmp.test run the whole guard with stand-ins of the bias block and trim_shift (tests/cases/guard_bias_standins.spice), which took window.test from 663 s back to 137 s alone.

| Run | Cores | Wall time | CPU time (user + sys) | Result |
| --- | --- | --- | --- | --- |
| 93a93ea, replica in the top | 6 (`taskset -c 2-7`) | 1297.3 s | 5679.7 s | rc 2: the guard's spec check failed on device_stress at ff_hot_high and its goals check could not see bench figures |
| 93a93ea | 2 (`taskset -c 0,1`) | stopped at 51.8 min, in its faults check | | over the 45-minute target |
| 8238286 | 6 (`taskset -c 2-7`) | 829.9 s | 3751.1 s | rc 0, "463 passed, 0 failed", primitives SIGNOFF PASS, guard SIGNOFF OPEN |
| 8238286 | 2 (`taskset -c 0,1`) | 2113.0 s (35.2 min) | 3862.1 s (64.4 min) | rc 0, "463 passed, 0 failed", primitives SIGNOFF PASS, guard SIGNOFF OPEN |

Both runs of each commit were made at once from fresh clones with an empty HOME, the 2-CPU run on cores 0 and 1 and the other on cores 2 to 7. While the 8238286 runs went on, four bias testbench runs at the crossings shared cores 6 and 7 for their first 10 minutes.

| Bench or suite, 8238286 | Runs | 6 cores, sum (longest) | 2 CPUs, sum (longest) |
| --- | --- | --- | --- |
| guard eop | 6 | 882 s (188 s) | 862 s (197 s) |
| guard jk | 3 | 430 s (149 s) | 478 s (166 s) |
| guard upper | 3 | 150 s (51 s) | 180 s (67 s) |
| guard cmp (40 samples and 3 corners) | 43 | 207 s (7 s) | 234 s (8 s) |
| tests/channel.test, one eop run | | 253.3 s | 353.6 s |
| tests/bias.test, three bias runs and stand-ins | | 234.6 s | 380.9 s |
| tests/trimcal.test, three trimcal runs | | 84.3 s | 78.1 s |

At 8238286 every bench's `minutes` in signoff/guard.toml was at least three times its longest run on two CPUs: trip 1, cmp 1, trimcal 5, bias 20, upper 8, eop 25 and jk 20. The bias and trimcal testbenches run only inside their test suites, three corners at once, where their runs took up to 381 s and 78 s. A clean clone of 30f9215 on cores 2 to 7, before the bias and trimcal minutes were raised to these values, ended with rc 0 and "463 passed, 0 failed" in 821.8 s.

## Runs at commits 7f24436 and d884e2f

Since fc70b14 the bias and trimcal testbenches take the drawn cells from their extractions (`make extracted`, benches/extracted.tcl), which made each bias run about three times as costly, and tests/bias.test runs two more corners (sf_cold_low and sf_cold_split_down). Since 7f24436 the bias testbench's trim trials step 200 ps, as the trimcal testbench's do, and the five bias runs share one `signoff sim`. tests/cmp.test gained one cmp run at ss_hot_low (cmp-hot-low-skew).

| Run | Cores | Wall time | CPU time (user + sys) | Result |
| --- | --- | --- | --- | --- |
| 7f24436 | 2 (`taskset -c 0,1`), with a 45-corner bias run on cores 4 to 7 | 2800.7 s (46.7 min) | 5207.7 s | rc 0, "467 passed, 0 failed", primitives SIGNOFF PASS, guard SIGNOFF OPEN |
| d884e2f | 2 (`taskset -c 0,1`), nothing else running | 2472.9 s (41.2 min) | 4718.1 s (78.6 min) | rc 0, "467 passed, 0 failed", primitives SIGNOFF PASS, guard SIGNOFF OPEN |

Both were fresh clones with an empty HOME. The first run went over the 45 minutes while other work loaded the machine. The second leaves 3.8 minutes of margin, so the legs and the FSM will need further levers.

| Suite or check, d884e2f on 2 CPUs | Wall time |
| --- | --- |
| tests/bias.test (five bias runs, the longest 402 s, and stand-ins) | 989.6 s |
| tests/trimcal.test (three trimcal runs, the longest 76 s) | 145.8 s |
| tests/cmp.test (with the ss_hot_low run) | 41.6 s |
| guard pex and lvs (with mim_array_small) | 190 s |
| guard spec | 1016 s |
| guard faults | 354 s |

The bias and trimcal `minutes` (25 and 5) are at least three times their longest runs, 494 s and 85 s in the loaded run of 7f24436.

## Time by testbench and fault

Each signoff run writes its run.sp as it starts and its run.log (and post.log, for a post script) as it ends, so the difference is that run's time. The table sums those times over each bench's runs. signoff runs as many at once as there are CPUs, so on 8 cores a run shares the machine with seven others and takes longer than alone. The eop deck alone on one core took 96.5 s of analysis at tt with 4 ns edges, in an ngspice run of the run.sp that `signoff sim signoff/guard.toml eop --corner tt --at trise=4n` wrote from the netlists of 69f88f8.

| Bench or fault | Runs | 8 cores, sum (longest) | 2 CPUs, sum (longest) |
| --- | --- | --- | --- |
| guard trip (detector block, 3 corners and 40 samples) | 43 | 42.3 s (1.5 s) | 41.7 s (1.3 s) |
| guard cmp (detector and comparator blocks, 3 corners and 40 samples) | 43 | 178.4 s (5.6 s) | 209.3 s (8.3 s) |
| guard upper (whole guard, 3 corners) | 3 | 62.9 s (21.4 s) | 72.0 s (24.6 s) |
| guard eop (whole guard, 3 corners, 4 ns and 20 ns) | 6 | 579.1 s (99.8 s) | 616.3 s (116.0 s) |
| guard jk (whole guard, 3 corners) | 3 | 197.6 s (67.0 s) | 217.1 s (75.8 s) |
| fault ratios_swapped, jk runs | 3 | 229.8 s (78.0 s) | 255.0 s (95.2 s) |
| fault ratios_swapped, whole check with its rebuild | | 87 s | 171 s |
| primitives ratioed, mirror, trim, pnp (3 corners each) | 12 | 100.3 s | 114.0 s |
| primitives pair and mim (40 samples each) | 80 | 26.0 s | 23.5 s |

The tcltest suites now run in parallel, one tclsh a suite, as many at once as `nproc` gives (2 under taskset). Before, they ran one after another for about 9 minutes. The longest suites in the two-CPU run were guard.test (227.6 s), window.test (136.0 s), upper.test (21.8 s) and cmp.test (12.9 s). The other twelve took 32 s together.

Every bench's `minutes` in signoff/guard.toml is at least three times its longest run on two CPUs: trip 1, cmp 1, upper 2, eop 6 and jk 5.

## Levers

- The trip testbench holds the detector block alone and the cmp testbench the detector and comparator blocks. The 43 trip runs went from 1161.6 s to 42.3 s and the 43 cmp runs from 380.8 s to 178.4 s (8 cores, e825826 against 69f88f8), and the guard's spec check from 320 s to 144 s. The detector block alone also falls back to gmin stepping less often in its sweeps (16 times against 36 in sample 1, 7 against 226 at ss_cold_low), and each point is cheaper. Every trip and the comparator skew at the three corners came out the same to the last printed digit (doc/guard.md).
- The tcltest suites in parallel, as above.
- A 50 ps largest step in the eop guard deck (in place of 20 ps) was tried and not kept. In `signoff sim signoff/guard.toml eop` on 8 cores, with the netlists of 69f88f8 and only the deck's step changed, the six runs took 402 s in place of 575 s (the CI run at e825826 with its 20 ps step), but fire1_ns moved by up to 7 ps, fire2_ns by up to 3 ps and the leads by up to 37 ps, so the figures did not stay as printed.
- The upper testbench still holds the whole guard. Its three runs take about 70 s in all.

## What the coming blocks will add

The estimates below start from the runs above: the eop deck takes about 100 s a run at 2.1 ms per time point (46,478 points for 908.7 ns at a 20 ps largest step, 199 transistors in the guard). To see what a clocked island of standard cells does to that, the same run.sp (tt, 4 ns edges, netlists of 69f88f8) was run once more, alone on one core, with 28 sky130_fd_sc_hd__dfxtp_1 flops and 28 inverters added (seven 4-bit ripple counters on vdd, clocked at 48 MHz, 728 transistors), about the size of the planned FSM. The run took the same number of time points (46,929) but 889 s of analysis in place of 96.5 s, 9.2 times as long. Its fire1_ns and fire2_ns were those of the run without the load.

| Addition | Runs (assumed) | CPU minutes (estimate) |
| --- | --- | --- |
| bias testbench (DC at 3 corners and 4 crossings, start-up in both orders at 2 corners, power-good thresholds) | about 12 | 1 to 3 |
| trimcal testbench (a search of up to 7 codes at 3 corners, replica and a counter of standard cells) | 3, about 7 transients each | 10 to 35 |
| leg testbench (4 legs, rise, fall and peak at 3 corners, system testbench) | 3 to 12 | 2 to 6 |
| rcwin testbench (its own search at 3 corners, then a fixed fire pulse) | 3 | 10 to 35 |
| padcap testbench (operating point and AC at 12 MHz, 4 cases at 3 corners) | 12 | 1 |
| FSM (gate-level run in iverilog, transistor-level run of the first EOP at 3 corners, level shifter at 3 corners) | 6 | 5 to 10 |
| eop deck with the legs (en low 0.9 us and en high 1.7 us, about 2.9 times the points) | 6 | 35 to 50 |
| the same with the FSM at transistor level in the top (9.2 times the cost a point) | 6 | 260 to 450 |
| jk deck with the FSM at transistor level in the top | 3 | 30 to 40 |
| faults w_halved (overshoot_cut) and rc_shorted (overshoot_cut and undershoot_cut as two entries), 18 eop runs | 18 | 105 to 150 without the FSM in the top, 800 or more with it |

CI at a7eb1e3 takes 32.6 CPU minutes held to two CPUs, about 17 minutes of wall time. The benches of the bias, trimcal, leg, rcwin, padcap and FSM issues on their own blocks would add roughly 30 to 90 CPU minutes. With today's 33 that is 63 to 123 CPU minutes, 32 to 62 minutes on two cores, already at the edge of the budget. The whole-guard decks are what does not fit. With the legs alone the eop deck and the two schematic faults come to about 140 to 200 CPU minutes, 70 to 100 minutes on two cores. With the FSM at transistor level inside every whole-guard run they come to many hours. So before the legs and the FSM enter the top, the issues that bring them must apply the plan's levers in its order: the decks' ngspice options and time step (the 50 ps trial above moved the timing figures by a few ps for 30% less time), a leaner model of the digital island in the whole-guard decks, with the FSM's transistor-level run on its own block, and fewer eop transients per fault. The trimcal and rcwin searches should also be kept to a single transient each where the replica can be timed that way.

## Earlier runs

| Commit | Contents | 8 cores, wall (CPU) | 2 CPUs, wall (CPU) |
| --- | --- | --- | --- |
| 19f6024 | 6 cells, 1 library testbench, 91 test cases | 23.5 s (36.3 s) | 22.0 s (28.9 s) |
| f353b59 | 10 cells, 3 library testbenches, 107 test cases | 36.4 s (87.9 s) | 52.0 s (82.2 s) |
| c3fbdc1 | 14 cells, 5 library testbenches, 124 test cases | 57.5 s (182.6 s) | 100.5 s (171.2 s) |
| 65d6b60 | 18 cells, 6 library testbenches, 145 test cases | 73.4 s (225.3 s) | 136.6 s (229.9 s) |
| e1a529e | guard detector and window, trip with 1 mV sweeps | 667.4 s (3667.6 s) | |
| ba07cf1 | the same | | 1608.1 s (3041.5 s) |
| 7a8470f | trip with coarse and fine sweeps, jk at 50 ps | 268.1 s (1204.4 s) | 635.0 s (1129.3 s) |
| cb7e9ad | comparator and upper detectors, cmp and upper testbenches | 799.5 s (2937.6 s) | |
| e825826 | the same, before this change | 847.4 s (3117.5 s) | |

## System testbench

The disabled decks of the system testbench are not run by signoff in CI. They were timed at tt with 4 ns edges and rtx = 45 ohm, as ngspice runs of the decks that `signoff sim signoff/system.toml BENCH --corner tt --at trise=4n` wrote, at commit 36cf35f. Each figure is the median CPU time (user + sys) of five runs on one core, with the PDK models loaded.

| Deck | Transient | CPU time |
| --- | --- | --- |
| eop, stand-in | 908.7 ns | 1.2 s |
| jk, stand-in | 2.82 us | 3.7 s |
| eop, nothing at the pads | 908.7 ns | 0.6 s |
| jk, nothing at the pads | 2.82 us | 1.5 s |

The SOA post script adds 0.25 s to an eop run and 0.9 s to a jk run. The whole `make bench` (72 runs) took 37.8 s of wall time and 168 s of CPU on 8 cores.
