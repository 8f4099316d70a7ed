# Simulator stops in the trim logic

thrim_ctl runs on VOUT, so every power-up of the regulator is also a power-up of its 155 sg13g2 cells. While VOUT is low the cells have too little gain to hold a logic level, and their nodes follow the supply near the middle of the rail. Once VOUT passes the point where an inverter's gain exceeds one (about 0.55 V at slow_cold), the flip-flops and the gates between them resolve to levels, all of them within a few tens of nanoseconds. ngspice used to stop at that moment with a time step too small.

The first clean-clone run with the logic wired in (revision d57be25) lost five runs this way. At slow_cold the power-ups of the line bench, the loop bench at 1 mA and the noise bench stopped, as did the ready bench's ramp at 52.3 us, each naming xrig.xdut.xctl.xn095.net1, the inner node of one sg13g2_xor2_1. The run bench stopped at fast_hot_1v8 at 36.7 us, the first clock edge at which trim_sync_0, an input of the same XOR, loads TRIM after reset.

## Cause

The stop is at the resolution of the logic, and it is cured by capacitance on the stacked-device nodes of the cells, the inner nodes between two transistors in series that carry no gate (net3 of sg13g2_xor2_1, between the two NMOS of its A-and-B branch, is one of them). The kit's cell SPICE has transistors only, with no wiring capacitance on any inner node.

The node that ngspice names tells nothing. It is the first inner node of the first cell of the logic in the matrix, and with that cell removed ngspice named n031, the output of the next cell, at the same point. The failed Newton steps of the line bench ended with every node at NaN.

To find the point, the line deck at slow_cold was turned into a plain transient: VIN and the bandgap source ramped from 0 over 10 us in PWL sources, steps of at most 10 ns, and only a few nodes saved. It stopped at 18.306 us, with VOUT at 0.546 V and the XOR's nodes between 0.18 and 0.42 V. The step had shrunk from 8 ns to 3 ns over the last 30 ns and then fell to 1.25e-20 s at once. The same deck stopped within 1 ns of that time with KLU and with ngspice's own sparse solver, and with the routed wire loads added, so the stop belongs to the state of the circuit and not to the solver. A second run of the deck that saved every node from 18.2 us on (1 ns output step) happened to pass. It shows the resolution between 18.33 and 18.36 us, where hundreds of nodes of the logic leave the middle of the rail at up to 0.2 V/ns.

The logic alone, with VOUT taken from an ideal source that followed the recorded VOUT of the failed run, passed the same point. So the stop needs the logic on the regulator's own VOUT node.

Small capacitors on chosen nodes of the cells sorted out which nodes matter (plain transient, slow_cold, to 40 us):

| Added to the logic | Result | CPU time |
|---|---|---|
| Nothing | Stopped at 18.306 us | 133 s |
| Routed wire loads from the SPEF (415 fF on 159 nets) | Stopped at 18.306 us | 131 s |
| 0.1 fF on every inner node of the kit's cells (74 nodes in 25 cells) | Completed | 195 s |
| 0.1 fF on the 46 stacked-device nodes only | Completed | 219 s |
| 0.1 fF on the 28 inner nodes that drive a gate only | Stopped at 18.307 us | 160 s |
| `.option cshunt=1e-16` (every node, device-internal nodes too) | Completed (to 25 us) | 143 s |
| Drawn inner-node capacitance from the kit's layout (below) | Completed | 239 s |

An ac analysis of the XOR alone, biased near where the stop happens, gave 1.5 fF on net3 from the transistors themselves. So these nodes are not without capacitance, and why a few attofarads more carry the step through is not explained. The runs show only that they do, and that capacitance on the other inner nodes does not.

A plain transient from all nodes at 0 V (`uic`) stops at its first point whenever the logic is powered from the regulator, with or without the drawn capacitance and with cshunt. No bench starts that way, and the logic on an ideal supply does not stop there.

## Fix

The generated netlist now carries the capacitance that the kit's cells have on silicon:

- The kit's cells with their drawn inner-node capacitance. flow/cell_capacitance.py runs Magic on the kit's GDS for each cell type that the logic uses, matches every inner node of the kit's SPICE to the layout's node by the transistors on it and their neighbours, and lumps all capacitance of that node (to the supplies and to other nets) to VSS. flow/spice_netlist.py writes each cell as a copy of the kit's subcircuit named drawn_CELL, with one cparasitic per inner node (a name that starts with the kit's prefix would be taken by sign-off for a kit cell and looked up in the kit). The values run from 0.005 fF (net8 of sg13g2_dfrbpq_1, a stacked-device node) to 4.4 fF (net4 of the same cell), and most stacked-device nodes get less than 0.06 fF.
- The routed wire loads. Each net's total capacitance in the flow's 6_final.spef, coupling included, is lumped to VSS as a cparasitic (0.4 to 9 fF a net, 415 fF in all). These did not cure the stop but belong on the schematic.

The generator fails on a missing or unreadable SPEF, a net that the SPEF and the netlist do not share, and an inner node that it cannot match to the layout.

## Runs with the fix

Every run below is `signoff sim signoff/thrim.toml BENCH --corner C -j 1` with the netlist of revision 65c9662 (later commits leave the netlist as it is), single runs on a machine shared with other simulations, with CPU times as user times from `time`. The ready run hit the bench's old time-out of 5 minutes and was finished by a plain `ngspice -b` run of the deck that signoff had written. The run bench at tt and slow_cold ran under a second bench name that pointed at benches/run.sp, so that three corners could run at once. The column Before gives what the same deck did on the netlist without the fix.

| Bench | Corner | Before | With the fix | CPU time |
|---|---|---|---|---|
| line | slow_cold | stopped after 153 s, all nodes NaN | 0.0037695% (line_1v8) | 441 s |
| loop, 1 mA (`--at iload=1e-3`) | slow_cold | stopped in the power-up | 46.84 deg, 4.003 MHz | 677 s |
| noise | slow_cold | stopped in the power-up | 83.437 uVrms | 409 s |
| ready | slow_cold | stopped at 52.3 us | release 1.5062 V, hold margin 4.5 mV, hysteresis 56.6 mV | 461 s |
| run | fast_hot_1v8 | stopped at 36.7 us | error 0.703%, no logic error, release select 0.19 mV | 2192 s |
| run | tt | completed (1.18%) | error 1.184%, no logic error, release select 0.19 mV | 2152 s |
| run | fast_hot | completed (1.31%) | error 1.316%, no logic error, release select 0.19 mV | 1933 s (file times) |
| run | slow_cold | completed (0.66%) | error 0.659%, no logic error, release select 0.17 mV | 2244 s |
| powerup | slow_cold | stopped in the power-up after 132 s | 0.0066%, select 1.8 nV | 357 s |

The figures match those of the runs before the XOR cells came in (line 0.003769%, phase margin 46.84 deg, noise 83.437 uVrms, ready 1.5062, 0.0045 and 0.0566 V) and those of the run bench at the corners where it completed before (1.18% at tt, 0.66% at slow_cold, 1.31% at fast_hot). The CPU times are two to three times those in the note on the operating point. Part of that is the shared machine (a run of the run bench at tt on the netlist without the fix, on the same machine in the same hour, took 31 minutes by its folder's file times, against about 20 minutes on a quiet machine), and part is the capacitance itself: in the plain transient above, 0.1 fF on every inner node cost 195 s and the drawn values 239 s, probably because the larger capacitors on the driven nodes slow their edges and the step control follows them. The ready bench now has 10 minutes and the run bench 60.

## Regression bench

benches/powerup.sp powers the macro up through the configuration's own power-up, with the logic in reset and TRIM at t = 0, and then runs 200 ns. Its rows, at slow_cold only, are powerup_vout (VOUT within 1% of 1.200 V) and powerup_select (no select line above 0.3 V). With the netlist from before the fix in its run folder it stopped in the power-up after 132 s, as the line bench did.

The stop at a clock edge has no short bench. A deck that took the same power-up at fast_hot_1v8, then released RST_N with TRIM at t = -1 and ran ten clock edges at 10 MHz, completed with the netlist from before the fix as well (481 s, select word within 0.1 mV of 10000), so it did not reproduce the stop and was dropped. That stop needed the run bench's own history (the power-up inside the transient with 2 ns steps, and the logic load), and the run bench itself, which CI runs at every corner, remains its test.

## The clock edge that loads TRIM is still fragile

The drawn capacitance cures the stops in the power-up, but the stop at a clock edge has not been explained. It always falls on the same edge of the run bench, the one at which trim_sync first loads TRIM after reset and the stepper's gates switch together, and it always has the same signature: the last accepted point lies exactly on the breakpoint where the clock starts to rise, ngspice then cuts the step to 2.5e-20 s with "cause unrecorded", and in the failed Newton steps the rppd resistors on VOUT and VIN (ladder, lockout divider, the pass cell's rsd) report voltages beyond their vmax. The node voltages at that last point are ordinary: VOUT at 1.1985 V, the gate at 2.38 V, and the dynamic nodes inside the flip-flops between -0.14 and 1.31 V, as after every falling clock edge.

Runs of the run bench's deck at tt, each a plain `ngspice -b` of the deck that signoff had written, or `signoff sim` where named, reproduce it or a relative of it.

| Deck at tt | Trim logic netlist | Result |
|---|---|---|
| 10 MHz, `set xtrtol=7` (XSPICE keeps ngspice's default trtol), power-up and 10 periods | without and with the routed wire loads, and with the drawn capacitance | stopped at 36.7 us in all three, 306 to 378 s |
| 10 MHz, no XSPICE checker in the logic load (so trtol 7 as well) | without either | stopped at 13.1 us in the power-up, trouble at vref, 105 s |
| 5 MHz clock, trtol 1 (`signoff sim ... run --corner tt`) | without either, and with both | stopped at 37.2 us, the same edge, 490 and 497 s |
| 5 MHz clock, trtol 1, no XSPICE checker in the logic load | with both | passed 37.2 us, stopped at 38.4 us on a later clock edge with trouble at vref |
| 10 MHz, trtol 1, the bench as committed | with both | completed, 1.184% (table above) |

So the stops are not tied to one edge or to the XSPICE devices, and the node that ngspice names there (vref, the reference input behind its 10 kohm) says as little as the XOR node did in the power-up. The 5 MHz deck completed at slow_cold (0.690%, 1694 s) and at fast_hot_1v8 (0.728%, 1527 s). So the run bench stays at 10 MHz with XSPICE's trtol of 1, where all four corners completed, and any change to its clock, its step control or the logic's netlist must be run again at the four corners. A 5 MHz clock would have cut the bench's CPU time by about a quarter (note on CI time). The cause is open and stands in signoff/pending.
