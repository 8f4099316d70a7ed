# Run bench and its logic load, first attempts

The run bench powers thrim_load, a small block of sg13g2 cells that stands for the microcontroller's core, from VOUT together with the 1 nF of cap_cmim and a 10 mA sink. The block is a three-bit LFSR with its clock tree (122 transistors). Half of the clock wire is driven from an inverting branch, so the block draws its charge in two bursts per cycle rather than one. It draws 1.01 mA on average from an ideal 1.2 V supply at tt, 27 C and 50 MHz. A checker in XSPICE digital samples the state on each falling clock edge, predicts the next state and compares it with what the flip-flops hold after the following rising edge. Every wrong step holds ERR at 1 V for one clock period, and the bench integrates ERR over the run to count them.

| Port | Function |
|---|---|
| VOUT | Supply of the logic, the regulator's output |
| VSS | Ground |
| CLK | Clock from the bench, 0 to vlogic |
| RST_N | Active-low reset from the bench, 0 to vlogic, released while CLK is low |
| ERR | Checker output, 1 V for one period per wrong step (XSPICE, draws nothing from VOUT) |

The block was brought up alone on an ideal supply, with the kit loaded by hand, over 3 us at 50 MHz. The checker counted no wrong step at a steady 1.2 V or with an 80 ns dip to 0.9 V, 4 steps with an 80 ns dip to 0.6 V, and 80 steps in a copy whose feedback gate took q0 in place of q1. In the run bench at tt, the same wrong copy gave logic_errors = 28.

## A 3 us run of the first load took 13 minutes

The first block was a five-bit LFSR with buffered bus wires, checked by a second set of sg13g2 flip-flops and XOR gates on a separate 1.2 V supply, 484 transistors in all. Alone, it needed 13 minutes for 3 us. The transient step of 20 ps had become the maximum step, because ngspice takes the smaller of the step and a fiftieth of the run as its limit, and each PSP evaluation costs about 7 us. We now give the transient a 2 ns step and let the truncation error set the step at the edges, the checker is digital, and the LFSR has three bits.

## The digital checker tightened the step control

With any XSPICE device in the circuit, ngspice lowers trtol from 7 to 1 for the whole circuit. The three-bit load then needed 18,000 iterations for 400 ns instead of 10,600. The checker only observes, so the deck sets xtrtol to 7 in its control block.

## Every clock cycle has a fixed cost

At reltol 1e-4 even a bare clock tree (two drivers and two 7 pF wires) takes about 550 Newton iterations per 20 ns cycle, and the three-bit LFSR about 660. With the regulator in the matrix an iteration costs about 2 ms, so each clock cycle costs about 1.4 s, and a run with the logic clocked for 3 us would take about 4 minutes. The logic therefore clocks for 1.1 us (55 cycles), and both trim steps fall inside that time. The whole run takes about 2 minutes at tt, of which about 20 s is the operating point.

## Measures that failed only in the full deck

Three things went wrong in the measurements:
- .meas param lines, which combine other measures, printed "failed" in the full deck (ngspice reported "insertnumber: fails"), although the same lines worked in a small deck.
- After a control block's run, batch mode ran the analysis a second time at exit and measured again.
- A par() expression in a .meas needs its internal vector, which a .save list drops.

The deck now measures plain max and integ values of two helper nodes made by B sources (deviation and wrong), saves those nodes, and quits right after the run. A helper node first named limit clashed with the B-source function of that name.

## The operating point falls back to a transient

With the load on VOUT, gmin and source stepping both fail, and ngspice finds the operating point through its transient fallback in about 20 s. The result is the regulated state (VOUT 1.206 to 1.207 V at tt), with the logic held in reset and CLK low, so no latch is left undecided.

## Overshoot after the step back to t = 0

At tt the bench first printed error_pct = 1.67, above the 1.5% of the specification, and logic_errors = 0. Most of it was the ladder's untrimmed ratio at t = 0 (0.58%, see the note on the ladder ratio); with that mended the bench prints 1.09% at tt. Before the first step VOUT sits at 1.206 V with about 3 mV of clock ripple. The worst point is 1.220 V, 180 ns after TRIM returns to 00000. A run that saved the select lines showed what happens there. Only S4 and SB4 move, and the XOR glitches on G3 and G0 (up to 0.65 V) do not reach S3 or S0. S4 falls about 60 to 90 ns after the TRIM edge. fb then drops 8 to 9 mV below the value of its new tap and takes more than 100 ns to recover, so the loop drives VOUT 14 mV above its level before the steps. After the step down, VOUT first rises by about 3 mV before it falls to the lower target. Both kicks point to charge from the switching select lines reaching fb.

## A bench that could pass falsely

The review of the first cut found three ways in which this bench could pass a regulator that misbehaves. It judged the error from 0.35 us, so the dip when the logic starts (0.96% at tt) was never seen. Its 300 ns windows after each trim step were shorter than the loop's settling at slow_cold, where VOUT had not reached the t = -1 target 0.8 us after the step. And at ff, 105 C, 1.8 V it stopped at the first trim step. Its lower bound also stayed one step low for the whole time at t = -1, so VOUT could sit at the t = 0 target there without error.

The bench now works as follows.

| Phase | Time | Limit on VOUT |
|---|---|---|
| Power-up, logic in reset, clock stopped | 0 to 36 us | not judged |
| Logic running at t = 0 | 36 to 37.5 us | 1.200 V |
| Step to t = -1, settling | 37.5 to 38.3 us | between 1.200 V and 1.1953 V |
| t = -1 | 38.3 to 39.1 us | 1.1953 V |
| Step back to t = 0, settling | 39.1 to 39.9 us | between 1.1953 V and 1.200 V |
| t = 0 | 39.9 to 40.7 us | 1.200 V |

error_pct is the largest distance of VOUT from its limit, in percent of 1.2 V, from the first clock edge to the end. During a settling window VOUT may lie anywhere between the two targets, but an overshoot beyond either counts in full. The clock runs at 10 MHz instead of 50 MHz, so the 4.7 us of logic cost 47 cycles.

Two things in ngspice shaped this. With the XSPICE checker in the circuit, the configuration's transient operating point, which ramps the supplies, ends with every node at 0 V: the run started from a dead regulator and read error_pct = 100. Without the checker the same deck starts at VOUT = 1.2001 V at tt. Newton from the rig's hints and gmin and source stepping all fail for this deck, and a transient operating point with VIN already up stopped with a time step too small at slow_cold. The bench therefore ramps VIN from 0 in 10 us itself and lets the regulator start as the part would. Its transient then ran into a second problem: with trtol set back to 7 for the XSPICE devices, runs stopped with "timestep too small, cause unrecorded" at a clock edge (63.05 us at tt, 40.15 and 40.76 us at slow_cold), at different edges for small shifts of the clock. With XSPICE's own trtol of 1 the slow_cold run completed. The price is CPU time. At 20 MHz the run took about 9 minutes at slow_cold on the schematic, and with the extracted core it took 10 minutes at tt and did not finish in 20 minutes at slow_cold. At 10 MHz, with the clock starting at 36 us, single runs of the same deck took 4.7 minutes at tt (0.88%) and 6 minutes at slow_cold without the 5 ns step limit (0.60%), so the bench is still allowed 20 minutes.

## With the trim logic in the regulator

Since thrim_ctl is in the macro, the run bench drives its CLK from the same 10 MHz clock as the logic load (through 100 ohm, with 1 ns edges) and its RST_N from the same reset (through 1 kohm), and the trim steps come from the logic. The TRIM word comes from a register of the microcontroller, which runs on VOUT, so each high bit is VOUT through 1 kohm. The part powers up at t = -1 and the logic leaves reset there, so the bench also runs the release of RST_N at a nonzero code on the transistors.

| Phase | Time | Limit on VOUT |
|---|---|---|
| Power-up at t = -1, both blocks of logic in reset, clock stopped | 0 to 36.2 us | not judged |
| Clock running; RST_N rises at 36.395 us and thrim_ctl hands over to its stepper at the seventh edge, 36.9 us | 36.2 to 37.22 us | 1.1953 V |
| TRIM to +1 at 37.22 us; the logic walks -1, 0, +1, one step per period after two periods of synchroniser | 37.22 to 38.42 us | between 1.1953 V and 1.2047 V |
| t = +1 | 38.42 to 38.82 us | 1.2047 V |
| TRIM to 0 at 38.82 us, one step | 38.82 to 40.02 us | between 1.2047 V and 1.200 V |
| t = 0 | 40.02 to 40.42 us | 1.200 V |

Each move gets 1.2 us: up to 0.4 us through the synchroniser and the steps, and the 0.8 us of settling that the loop needed at slow_cold. The own row release_select takes the largest excursion of any select line from its level at t = -1 (G4 at VOUT, the others at 0) from the first clock edge to the first TRIM change.

The first runs at tt and fast_hot stopped with a time step too small at clock edges (37.8 us with the TRIM bits driven as min(VOUT, vlogic), whose corner sits at VOUT = 1.2 V at tt; 40.1 us with 150 ps clock edges and 5 ns steps). With TRIM driven as VOUT times its level, 1 ns clock edges and 20 ns steps the run completed: at tt, with the logic's first netlist, error_pct = 1.18% and logic_errors = 0; at fast_hot error_pct = 1.31%, and release_select read 1.23 V. That excursion was a real glitch at the handover (F13 of the design review), mended by a multiplexer cell on each select line; with it, fast_hot gave error_pct = 1.31%, release_select = 0.15 mV and logic_errors = 0 in a single run of `signoff sim signoff/thrim.toml run --corner fast_hot` (extracted core). The largest error at tt sat 0.52 us after TRIM moved from +1 to 0, about 0.2 us after G0 fell, where VOUT was 14 mV below 1.200 V. We take it to be the kick of the select line G0, which drives the switches at the leaves of the tree, into fb, as the step back to t = 0 kicked fb through S4 in the first cut; the select lines were not saved in these runs. Half of all steps move G0.

A run takes about 20 to 25 minutes of CPU with the trim logic, so the bench is allowed 40 minutes.
