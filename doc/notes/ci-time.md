# CI time

.ci/run installs what the checks use and runs `make check`. The tests, the own rule check, the own stress check and the drawn core's sign-off run beside the regulator's sign-off (`make -j 5 --output-sync=target`), since the regulator's `signoff run` is by far the longest part and uses every core for most of its time. Each part's output is printed whole when that part ends.

signoff runs its jobs on a pool of workers in the order of the specification's rows, not of the configuration's benches. The trim bench (row vout_trimmed, 90 runs) therefore comes first and the run bench (rows regulate_typical, regulate, logic_supplied) only after the psrr, load_step, line, loop, startup, bias_start, iq and noise benches. Its four runs, the longest of all, start late (12 minutes into the last clean-clone run, under a third of its time), so they set the end of the sign-off. The planted faults run after the rows.

## Last clean-clone run

A whole .ci/run on a clean clone of revision 1a4d112 with an empty HOME took 41 minutes 19 seconds on 8 cores (235 CPU minutes) and ended with SIGNOFF PASS for both configurations and 393 tests passed. The regulator's sign-off took 2150 s for its rows and 326 s for the planted faults. The table gives the CPU seconds of every bench at every corner, summed over its loads and mismatch samples, from the file times of each run's folder (`python3 tools/ci_time.py build/signoff/thrim`). Each ngspice run is single-threaded and most of the time eight ran at once, so these are close to CPU times. The run bench's four runs started about 12 minutes in and took 21 to 24 minutes, so they set the floor.

The same decks took 39 minutes 27 seconds in the clean-clone run of revision 5f2a2e9 and 59 minutes 46 seconds (359 CPU minutes, the run bench 1558 to 1795 s a corner) in that of revision 2d0ea17. The commits between them change only documents, the pending list and a label of the datasheet script, so the difference in every bench's time comes from the machine, not the design.

| Group | Bench | Runs | tt s | slow_cold s | fast_hot s | fast_hot_1v8 s | other s | Slowest run | s |
|---|---|---|---|---|---|---|---|---|---|
| spec | run | 4 | 1374 | 1439 | 1254 | 1274 |  | slow_cold | 1439 |
| spec | views | 1 | 449 |  |  |  |  | tt | 449 |
| spec | powerup | 1 |  | 219 |  |  |  | slow_cold | 219 |
| faults | ladder_gray_order | 4 | 169 | 168 | 154 | 156 |  | run/spec/ladder/tt | 169 |
| spec | ladder | 4 | 141 | 156 | 156 | 161 |  | fast_hot_1v8 | 161 |
| faults | cc_tenth_area | 5 | 102 | 102 | 96 | 103 | 2 | run/spec/loop/fast_hot_1v8_iload_0.001 | 103 |
| spec | loop | 12 | 282 | 281 | 272 | 289 |  | fast_hot_1v8_iload_0.01 | 100 |
| spec | trim | 90 | 1336 | 1129 | 997 |  |  | slow_cold_vref_0.6_sample_6 | 97 |
| spec | flow | 1 | 73 |  |  |  |  | tt | 73 |
| spec | model | 4 | 67 | 72 | 62 | 67 |  | slow_cold | 72 |
| spec | ready | 4 | 65 | 63 | 63 | 63 |  | tt | 65 |
| spec | load_step | 4 | 54 | 57 | 52 | 54 |  | slow_cold | 57 |
| spec | line | 4 | 47 | 52 | 51 | 52 |  | fast_hot_1v8 | 52 |
| spec | startup | 4 | 50 | 47 | 43 | 44 |  | tt | 50 |
| spec | noise | 4 | 45 | 46 | 44 | 47 |  | fast_hot_1v8 | 47 |
| spec | psrr | 8 | 87 | 91 | 87 | 81 |  | slow_cold_iload_0.0001 | 46 |
| spec | bias_start | 4 | 24 | 25 | 24 | 22 |  | slow_cold | 25 |
| spec | iq | 1 | 24 |  |  |  |  | tt | 24 |
| faults | ctl_no_tracking | 1 | 1 |  |  |  |  | run/spec/logic/tt | 1 |
| spec | logic | 1 | 0 |  |  |  |  | tt | 0 |

161 runs, 235.1 CPU minutes in all

## What was done to shorten it

| Change | Effect | Run |
|---|---|---|
| Reset view of the trim logic in every bench but the run bench and the views and powerup benches (note on the reset view) | psrr at tt and 0.1 mA 292 to 83 s, loop at tt and 1 mA 556 to 239 s, model at tt 477 to 122 s, two trim runs at tt 482 to 129 s | single runs with `signoff sim`, on a shared machine |
| Tests, own checks and the core's sign-off beside the regulator's sign-off | the about 10 minutes that they took before the sign-off now overlap it | this run |
| Power-up with 100 ns steps instead of 10 ns (`optran 0 0 0 100n 60u 10u`), with the reset view | dropped: the line bench and the loop bench at 1 mA stopped in the power-up at slow_cold, trouble at xrig.xdut.rail | `signoff sim` at slow_cold |
| KLU in the run bench | dropped: the power-up took 190 s against 203 s, since device evaluation takes 450 of every 555 s (ngspice's matrix load time in a profiled run) | plain ngspice run of the deck at tt |
| XSPICE's trtol of 1 raised to 7 in the run bench | dropped: it would halve the time points, but the run stopped at 36.7 us (note on the logic-node stops) | plain ngspice runs of the deck at tt |
| Run bench clocked at 5 MHz instead of 10 MHz, the same phases in 29 periods instead of 42 | dropped: 25% less CPU at slow_cold and fast_hot_1v8 (1694 and 1527 s against 2244 and 2192 s), but at tt the run stopped at the clock edge that loads TRIM (note on the logic-node stops) | `signoff sim` at three corners |

## Where the time goes now

The run bench is the floor. Its power-up (36.2 us of transient with both blocks of logic and the regulator) takes about 200 s at tt, and each of its 42 clock periods about 30 s, because every edge moves about 1600 PSP transistors and ngspice takes about 400 time points per period with XSPICE's trtol of 1. The drawn capacitance of the logic's cells, which ended the stops in the power-up, added about a quarter to both. The trim bench is the largest block of CPU: each of its 90 runs loads its deck seven times (about 2.7 s each, mostly the kit's model libraries), powers up in 20 ns steps (about 40 s at slow_cold), and steps the code in a 4 us transient. The loop bench powers the regulator up twice in each of its 12 runs, once for each of Tian's two injections, because ngspice solves the operating point again before every ac analysis.

Next steps that keep every judged phase: a cheaper run bench once the clock-edge stop is understood (5 MHz or trtol 7 each save about a quarter to a half), and fewer deck loads in the trim bench.
