# Trim bench bring-up

The trim bench drives ngspice as a shared library from Python, so that the trim reading, the check reading and the sweep all run in one session on one mismatch draw. These are the failures met while bringing it up on the first cells, with their causes and what the bench now does. The figures below come from single runs at tt unless a note says otherwise.

## The shared library skipped the kit's start-up file

Decks loaded through libngspice stopped with "Unknown model type psp103va". The shared library reads .spiceinit only from the working folder and ignores SPICE_USERINIT_DIR, so the OSDI models were never loaded. Calling ngSpice_nospiceinit before ngSpice_Init crashes the process, so we cannot switch the search off either. The session now runs the start-up file that SPICE_USERINIT_DIR names, line by line, right after ngSpice_Init.

## The first operating point came from the transient fallback

At 3.3 V, 27 C, 1 mA and t = 0 the op from zero ends in "Transient op finished successfully". Its end state is close to regulation (VOUT 1.20047 V), but it is not a DC solution. Gmin and source stepping do not reach the powered-up state of a loop with a soft-start and a ready latch, and raising gminsteps or srcsteps has no effect because the start-up file's optran line overrides both. The bench now writes the fallback's end state as .nodeset lines (wrnodev), reloads the deck and solves the op again. Only that Newton solution is taken as a reading, and a second fallback fails the run.

## Newton failed even from the exact solution

With the exact solution as .nodeset, the op still fell back, and at -40 C a DC sweep failed on its first step for a load change of 0.02 %. ngspice reported a singular matrix at internal nodes of the ladder resistors. Nodes held only by off switches (unselected tree branches, the clamp stack on PUB) have almost no DC conductance, so the matrix is near singular. The deck now gives every node 1e13 ohm to ground (.option rshunt). On the same solution VOUT read 1.2004654 V with 1e12 ohm, 1.2004386 V with 1e13 ohm and 1.2004361 V with 1e14 ohm, and 1e15 ohm did not converge, so the shunt moves VOUT by about 3 uV.

## Fresh operating points away from the trim condition

A fresh op at other conditions is slow or falls back even with the trim condition's solution as a hint. On an early set of cells, 1.8 V, 0.1 mA and 27 C took 45 s of gmin stepping. The bench therefore reaches them by continuation. A DC sweep of temperature carries the trim condition to 105 C and then to -40 C, the deck is reloaded with the sweep's last solution as the hint, and one DC sweep of a dummy source then walks VIN and the load through all nine corners of their range. The first point of each walk must repeat the value that led to it within 150 uV, which catches a jump to another state.

Note that ngspice starts every analysis from scratch, so a hint reaches a new analysis only through .nodeset and a reload.

## Mismatch draw across reloads

With `.option seed` in the deck, as the sign-off header has it, reset, alter, `option temp` and a reload with remcirc and source all keep the draw, while a deck without a seed draws anew on reset. The reload and alter cases are kept as a test in tests/test_ngspice.py. The bench also repeats the trim reading after its first reload and fails when it moved by more than 150 uV.

## Other codes could not be solved in most mismatch draws

With two mismatch samples at each VREF, five of the six runs first failed at the check reading (t = +10, +9, +1, -6 and -7), each with "Transient op failed, timestep too small" and "trouble with node vout". Three causes were found.

- The load was an ideal current sink, which drags VOUT far below ground in Newton's first steps. The bench now loads VOUT with a resistor that draws the load current at 1.2 V, as the other benches do.
- The TRIM pins were driven at vlogic from ideal sources, so during the transient operating point from zero the code gates had their inputs above their own rail (VOUT) while it started. The pins are now driven from VOUT, the rail of the core that drives them.
- The 1e13 ohm shunt from every node to ground, which Newton from a hint needs, stopped the transient operating point at most nonzero codes. It is now part of the hint, so it is present only in a solve from a hint.

The new code is no longer reached by a fresh start either. A transient from the trim condition's solution steps the TRIM pins with a 1 ns edge at 1 us, as the core's register would, and its end state at 40 us becomes the hint for the check reading. A slow edge had stopped where the code gates switch, and the fast one passes that point at once. With these changes the six runs at tt give an error after trim of 0.17 to 0.32%, and 0.33 to 3.9% before it.

## CPU time with the trim logic in the netlist

With thrim_ctl wired in, every Newton iteration costs about five times as much, and a trim run at tt, VREF 0.6 V, sample 1 took 230 s (wired schematic cells, profiled per ngspice command). Most of it went to the power-up transient (60 us in 20 ns steps, 91 s) and the code step (40 us in 20 ns steps, 49 s). The rest is a fixed cost of every analysis. Each deck load (`source`) takes about 3 s of netlist and parameter expansion, and every op, DC sweep or transient operating point that starts from a hint spends about 3.3 s before its first solve. The second cost comes from the way ngspice applies a .nodeset: in each of the first iterations it clears the hinted node's matrix row by looking up every node of the circuit, and the hint holds 1126 nodes against 8215 equations. An op of 14 iterations from the exact solution thus took 3.6 s, of which 0.1 s was the iterations themselves.

The bench now does the following to cut the transients.

- The power-up runs in 20 ns steps only until VOUT has passed 1.0 V after the ramp (a `stop when` condition on the session), which covers the ramp, the ready latch and the trim logic coming up with VOUT. Its state is then written as .ic lines and the deck is reloaded, and the rest of the 60 us runs in 250 ns steps. The second transient runs without uic, because wrnodev leaves out the devices' internal nodes and the transient's operating point has to solve them with every other node held. With uic it stopped within its first 12 time points. Where the longer steps stop, the rest runs again in 20 ns steps.
- The code step ends 3.8 us after its edge, which is now at 0.2 us. The op that follows solves from its end state in 16 to 19 iterations, as it did after 40 us.
- The walk at the chosen code starts from the deck that gave the check reading, so one reload less.

The checks are unchanged: the same repeat readings, the same first walk point against the reading that led to it, and the same fallbacks. Note that the 20 ns power-up still fails in all four slow_cold runs below, as it did before, after about 1200 time points. The 5 ns power-up that follows now runs only until the stop.

Three more changes were tried and dropped. `.option klu` made the 20 ns ramp fail at tt, VREF 0.6 V, sample 1, which passes with the default solver. Leaving the trim logic's 729 inner nodes out of the hint cut the fixed cost by two thirds, but at slow_cold, VREF 0.582 V, sample 1 Newton from that hint went to gmin stepping and failed, while the whole hint converged in 31 iterations. Halving the DC steps (2 a unit on the walk, 6 temperature steps) gave the same figures at tt, VREF 0.6 V, sample 1, but saved little because the fixed cost dominates each sweep, so the steps stay as they were.

The runs below compare the bench before and after these changes, one process each, on the wired schematic cells with the sign-off's headers (single runs of benches/trim.py outside `signoff`, CPU seconds from /usr/bin/time). Every run printed the same untrimmed and trimmed VOUT to 10 uV, the same code and the same errors to 0.0001%.

| Corner, VREF, sample | CPU before | CPU after | Untrimmed | Code | Trimmed | Error after trim |
|---|---|---|---|---|---|---|
| tt, 0.582 V, 1 | 251 s | 145 s | 1.17142 V | +6 | 1.19930 V | 0.1253% |
| tt, 0.582 V, 2 | 240 s | 145 s | 1.16534 V | +8 | 1.20198 V | 0.2162% |
| tt, 0.618 V, 1 | 248 s | 154 s | 1.24350 V | -9 | 1.19920 V | 0.1228% |
| tt, 0.618 V, 2 | 241 s | 140 s | 1.23746 V | -8 | 1.19857 V | 0.1939% |
| slow_cold, 0.582 V, 1 | 499 s | 284 s | 1.17138 V | +6 | 1.19896 V | 0.1567% |
| slow_cold, 0.582 V, 2 | 523 s | 259 s | 1.16527 V | +8 | 1.20149 V | 0.1707% |
| slow_cold, 0.618 V, 1 | 470 s | 254 s | 1.24346 V | -9 | 1.19959 V | 0.0953% |
| slow_cold, 0.618 V, 2 | 458 s | 253 s | 1.23738 V | -8 | 1.19888 V | 0.1645% |
| fast_hot, 0.582 V, 1 | 216 s | 149 s | 1.17148 V | +6 | 1.19973 V | 0.0856% |
| fast_hot, 0.582 V, 2 | 283 s | 164 s | 1.16544 V | +7 | 1.19798 V | 0.2392% |
| fast_hot, 0.618 V, 1 | 226 s | 150 s | 1.24356 V | -9 | 1.19874 V | 0.1647% |
| fast_hot, 0.618 V, 2 | 222 s | 141 s | 1.23757 V | -8 | 1.19821 V | 0.2291% |

The saving is short of the fourfold we wanted, because the fixed cost above is untouched: in the run at tt, VREF 0.582 V, sample 1 after the changes, 10 loads took 29 s, the ten DC sweeps 47 s and the three ops 11 s, against 57 s for the three transients. Fewer hinted nodes or fewer hinted analyses would be the next step, and the logic's nodes show that any node left out must be checked at slow_cold first.

The model bench shares the power-up and the code step. Through `signoff sim signoff/thrim.toml model --corner C -j 1` it printed the same figures as a run of the previous bench by hand on the same cells and headers.

| Corner | CPU before | CPU after | vout_diff_mv | Code | offset_mv | model_error_pct |
|---|---|---|---|---|---|---|
| tt | 294 s | 212 s | 0.0265 | 0 | 0.0616 | 0.0548 |
| slow_cold | 818 s | 431 s | 0.0292 | 0 | 0.0475 | 0.0435 |

At slow_cold the model bench still needs about 7 minutes, and the wired trim runs there take 4 to 5, so the time-outs in the sign-off configuration are now 12 minutes for the model bench and 8 for the trim bench (they were 5 and 3).

Sign-off now also leaves out the walk of the untrimmed part, which only printed error_before_pct, a figure that no row reads. It took as long as the walk at the chosen code. `python3 benches/trim.py --untrimmed` runs it and prints the figure, with the same variables as under `signoff`. These runs used the netlist of thrim_ctl before its output multiplexers (F13 of the design review); the netlist now in the regulator has 155 cells instead of 138.
