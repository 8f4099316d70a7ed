# Operating point of the whole regulator

The first benches failed their operating point at one load or another: Newton, gmin stepping and source stepping all gave up, and ngspice's transient fallback either timed out or stopped in the middle of a start-up. Four causes were found, each with its own fix.

## An ideal current sink dragged VOUT negative

With the load as an ideal current source, any Newton step that left the pass device short of the load current pulled VOUT to tens of volts below ground through the ladder. The rppd ladder's r3_cmc model then warned of voltages above its vmax and the matrix went singular at the ladder nodes. A tanh-limited sink removed the pull but overflowed to NaN at large arguments. The benches now load VOUT with a resistor (1.2 V / iload), which is also the better model of a clocked core, whose current is C V f. The load-step bench steps a conductance.

## Weak pull-downs on the TRIM pins gave NaN at zero bias

thrim_code first had sg13_lv keepers (W = 0.15 um, L = 10 um) from each TRIM pin to ground with their gates on VOUT. At VIN = 0 the operating point came out as NaN, and the keepers also drew 2.3 uA each with a pin high. They were removed. A TRIM pin is driven by the microcontroller's core, which holds it low while it is unpowered.

## Current tolerance too tight for a 3000 um device

With abstol at 1 pA, Newton did not settle the 10 mA pass current to within its tolerance. The configuration sets abstol = 1e-10 and vntol = 1e-5, which are still far below the 0.1 mA smallest load and the 0.1 mV resolution the trim needs.

## Bistable nodes

The beta multiplier, the ready latch, the soft-start node and the rail reference of thrim_trim each have a second, dead solution. benches/rig.spice gives nodesets for them, and ngspice's transient operating point runs for 60 us (init in signoff/thrim.toml) where Newton still fails, which is long enough for the soft-start to finish (section on CPU time below).

## The code buffer's inner node on the extracted core

With the extracted core in place, the ramped transient operating point stopped with a time step too small at slow_cold in the line bench, in the loop bench at 0.1 and 1 mA and in the PSRR bench at 10 mA, each time on the inner node of the sg13g2_buf_1 in thrim_code (xcode.xbuf4.net1). That node sits between two gates powered from VOUT, which is near 0 V early in the ramp, so nothing but gmin holds it. A slower supply ramp, a larger gmin and Newton first did not help (Newton first found VOUT at 0 V at 1.8 V). A shunt of 1e12 ohm on every node (rshunt in the configuration's options) lets all four runs complete: 0.0045% line deviation, 71.0 dB PSRR at DC and 54.7 and 47.1 deg of phase margin at 0.1 and 1 mA, in single runs of the same decks. The shunt leaks 1.2 pA at 1.2 V, against 1 uA and more in every branch it touches, and it loads the gate node (about 1 Gohm) by 0.1%. At the crossing ss, -40 C, 1.8 V with typical passives the line bench still stopped on the same node with the shunt. A first step of 10 ns instead of 100 ns in the transient operating point (optran) let it complete (0.0045%), where a shunt of 1e11 ohm and a supply ramp of 100 us did not; 1e10 ohm also helped, but loads the gate node by about 10%. The 10 ns step was not kept: with it the run bench stopped at slow_cold with a time step too small at a clock edge (39.8 us, cause unrecorded), which it had passed with 100 ns, so that crossing stays on the pending list.

## After the lockout and the replica's cascode

The same stops came back in other decks once the undervoltage lockout and the sense replica's cascode were in. They are not tied to one node: the failing Newton step ends with every node at NaN, and the set of failing decks moves with every small change in the trim cell (note on the ready hold). We mended each one at the bench that stopped, not in the configuration, because a 10 ns step in the configuration's init line had stopped the run bench before.

| Stop | Cause as seen | Fix |
|---|---|---|
| psrr at slow_cold, 0.1 mA | NaN in the 20 us supply ramp of the transient operating point | The PSRR bench sets its own optran line with 10 ns steps |
| loop at slow_cold, 1 mA | The same | The loop bench, likewise |
| line at ss -40 C, 1.8 V | The same | The line bench, likewise |
| run at tt, at 38.7 us | Time step too small at a clock edge, cause unrecorded | The clock starts at 36.2 us instead of 36 us |
| trim, 3 of 90 draws at fast_hot | NaN in the 20 ns power-up transient at VIN near 1 V | The bench powers that part up again from a fresh load with 5 ns steps |

With these, the clean-clone run of 550d23e completed every deck but the three trim draws, which `signoff sim signoff/thrim.toml trim --corner fast_hot` then completed with the second power-up. Six crossing runs outside CI still stop in the same way (pending, crossing_ops).

## CPU time with the trim logic

With thrim_ctl and its 1442 PSP transistors in the regulator, every Newton iteration costs about five times as much as before (ngspice's device bypass does nothing for OSDI devices), so the power-ups that serve as operating points became most of each deck's CPU time.

Every deck now takes its operating point from one power-up in the configuration's init line, `optran 0 0 0 10n 60u 10u`: the supplies ramp over 10 us and the transient runs 60 us with at most 10 ns a step. The PSRR, loop and line decks no longer carry their own 200 us power-ups. The length is set by the soft-start node at 1.8 V, which reaches its clamp at VIN only after about 50 us at slow_cold. The step is set by the regenerative flips, which larger steps no longer carry with the logic in place. The power-ups we tried, each a single run by hand of a copy of the wired deck:

| Power-up (step, end, ramp) | Deck | Result |
|---|---|---|
| 100 ns, 200 us, 20 us | noise, tt, 1 mA | NaN during the power-up, stopped after 390 s |
| 20 ns, 50 us, 20 us | psrr, slow_cold, 0.1 mA | NaN during the power-up, stopped after 340 s |
| 20 ns, 50 us, 20 us | line, tt, 3.4 V, 10 mA | NaN during the power-up, stopped after 287 s |
| 10 ns, 200 us, 20 us (the old PSRR deck, with KLU) | psrr, slow_cold, 0.1 mA | 390 s, 42,356 iterations, PSRR 100.59, 31.753 and 10.976 dB at DC, 100 kHz and 1 MHz |
| 10 ns, 45 us, 10 us | psrr, slow_cold, 0.1 mA | 112 s, 11,356 iterations, PSRR at DC 104.10 dB, with the soft-start node still 2 mV below where it ends |
| 10 ns, 60 us, 10 us | psrr, slow_cold, 0.1 mA | 148 s, 14,356 iterations, 100.59, 31.753 and 10.976 dB, VOUT within 1 nV of the 200 us power-up |

The decks changed as follows. All but noise select KLU, since ngspice runs no noise analysis with it.

| Deck | Before | Now |
|---|---|---|
| line | two power-ups of 200 us, one at 3.3 V and one at 1.8 V | one power-up of 70 us at 3.3 V, then VIN steps to 1.8 V in 1 us and VOUT is read 14 us later |
| startup | 100 us transient, final value from 95 to 100 us | 60 us, final value from 55 to 60 us, so a start-up that never settles still reads past the 50 us limit |
| bias_start | 60 us, final value from 55 to 60 us | 30 us, final value from 25 to 30 us |
| iq | 120 us, averaged from 100 to 120 us | 70 us, averaged from 50 to 70 us |
| load_step | step at 20 us, 70 us at most 5 ns a step | step at 5 us, 40 us at most 20 ns a step, since the transient starts from the powered-up state |
| startup, bias_start, iq, ready | the configuration's power-up at VIN = 0 | a 2 us power-up of the bandgap source alone, since VIN is 0 V at t = 0 |

The line bench needs the longer power-up because at 3.3 V the soft-start node charges toward 3 V. At slow_cold it was at 2.4 V after 45 us, where VOUT was still 40 uV low and the deviation read 0.0067%, and at 2.8 V after 70 us, where the deviation read 0.0037%. A DC sweep from the power-up, which would have given both line points as Newton solutions, was dropped: the Newton step to the second point failed and ngspice powered the circuit up again for every point. In one 120 us run of the iq deck at tt, the quiescent current averaged over 50 to 70 us (20.4815 uA) was within 1 nA of the average over 100 to 120 us.

The loop bench still runs two power-ups, because ngspice computes the operating point again for each ac analysis and Tian's two injections need two.

The figures below are from `signoff sim signoff/thrim.toml BENCH --corner C` of the changed decks on the wired netlist (extracted core, schematic of the other cells), or from a copy of the deck run by hand where so marked. The figure before is the clean-clone run of 550d23e, before the wiring, except where a wired run by hand gave it. The CPU time now is the run folder's file times on a machine shared with other simulations, and the CPU time before is the time measured before the wiring multiplied by 5.2, the ratio of the matrix load times, except where it was measured.

| Bench | Corner | CPU before | CPU now | Figures before | Figures now |
|---|---|---|---|---|---|
| psrr, 0.1 mA | slow_cold | 390 s (wired, by hand) | 134 s | 100.59, 31.753, 10.976 dB (wired, by hand) | 100.59, 31.753, 10.976 dB |
| psrr, 10 mA | slow_cold | 494 s | 140 s | 73.337, 32.464, 16.861 dB | 73.343, 32.464, 16.861 dB |
| psrr, 0.1 mA | fast_hot_1v8 | 401 s (wired, by hand) | 151 s | 97.171, 32.333, 13.736 dB (wired, by hand) | 97.171, 32.333, 13.736 dB |
| psrr, 10 mA | fast_hot_1v8 | 494 s | 144 s | 72.732, 34.450, 16.118 dB | 72.733, 34.450, 16.118 dB |
| loop, 0.1, 1 and 10 mA | slow_cold | 910 s | 284, 297 and 292 s | 54.51, 46.82 and 51.98 deg | 54.53, 46.84 and 51.99 deg |
| line | tt | 941 s | 163 s | 0.003147% | 0.003147% |
| line | slow_cold | 941 s | 163 s | 0.003769% | 0.003769% |
| line | fast_hot_1v8 | 941 s | 155 s | 0.001474% | 0.001477% |
| line | fast_hot | 941 s | 155 s | 0.001474% | 0.001477% |
| noise | tt | NaN after 390 s (wired) | 165 s | 93.833 uV | 93.833 uV |
| noise | slow_cold | 68 s | 160 s | 83.437 uV | 83.437 uV |
| load_step | slow_cold | 385 s | 190 s | 84.534 and 31.561 mV | 85.136 and 31.593 mV |
| load_step | fast_hot_1v8 | 385 s | 188 s | 122.729 and 53.613 mV | 122.569 and 53.662 mV |
| startup | tt | 276 s | 132 s | 17.393 us, 1.200229 V | 17.383 us, 1.200229 V |
| startup | slow_cold (by hand) | 276 s | 127 s | 31.409 us, 1.200078 V | 31.403 us, 1.200078 V |
| startup | fast_hot_1v8 | 276 s | 131 s | 18.259 us, 1.200132 V | 18.250 us, 1.200131 V |
| bias_start | tt | 192 s | 71 s | 10.028 us | 10.030 us |
| bias_start | fast_hot_1v8 | 192 s | 67 s | 8.976 us | 8.975 us |
| iq | tt | 198 s | 88 s | 20.457 uA | 20.482 uA (20.481 uA from 100 to 120 us, by hand) |
| ready | tt | 286 s | 201 s | 1.4944, 0.0031 and 0.1744 V | 1.4944, 0.0031 and 0.1744 V |
| ready | slow_cold | 286 s | 219 s | 1.5062, 0.0045 and 0.0566 V | 1.5062, 0.0045 and 0.0566 V |

So the line bench runs about six times faster, and PSRR, loop and bias start about three times. The start-up, load step and Iq benches gain a factor of about two and the ready bench little, since most of their time is a transient from VIN = 0 through the same flips, with 10 ns or 20 ns steps, or the power-up itself. The noise bench takes longer than before, because the 100 ns power-up it used no longer completes. The PSRR at DC and 0.1 mA at the 1.8 V corners is the figure most sensitive to the state the power-up ends in, because there the soft-start node settles onto its clamp at VIN last. The wiring itself moved it from 99.39 to 100.59 dB at slow_cold and from 96.33 to 97.17 dB at fast_hot_1v8 (the old 200 us power-up, by hand), and the 60 us power-up matches the wired runs to 0.001 dB.
