# Slow VIN ramps

On a slow ramp the regulator should stay off until the ready detector releases it, start through the soft-start, and never take VOUT above 1.32 V. On the way down the detector must hold the loop again, below its release and before the loop has run out of headroom. The benches for this are benches/slow_ramp.sp (0 to VIN in 1 ms, held for 0.2 ms, down to 0 in 1 ms, at 1 mA), benches/vin_dip.sp (VIN at its corner value, down to 1.0 V and back with 20 us edges) and the falling half of benches/ready.sp, which CI runs. The first two run only in `make crossings`.

## Where the 1 ms ramps stop

The runs below were made with tools/crossings.py's decks (the configuration's options and init line, seed 1, schematic).

| Corner | Where the run stopped | State there |
|---|---|---|
| ss, -40 C, 1.8 V, wcs | 0.406 ms, VIN 0.73 V | RAIL has just reached VIN, the core's bias starts and hold flips |
| ff, 105 C, 3.6 V, bcs | 0.315 ms, VIN 1.13 V | the ready latch flips to release |
| sf, -40 C, 1.8 V | 0.364 ms, VIN 0.66 V | not examined |
| sf, -40 C, 3.6 V | 0.190 ms, VIN 0.68 V | not examined |
| tt, 27 C, 3.3 V | 0.187 ms, VIN 0.62 V | not examined |

Every stop reads "timestep too small, trouble with node xcode.xbuf4.net1". That node is not the cause. It is simply the first node of the matrix: with thrim_code replaced by five resistors, the same run stops at the same time and names g4, the next first node. At fast_hot, a gmin of 1e-10 S, a tighter abstol or vntol, a looser reltol, a maximum order of 1 or 2, KLU, 200 iterations a step and a 100 ns maximum step all left the stop within 1 us of where it was, and so did trapezoidal integration at slow_cold.

What moves it are high-impedance nodes of the bias and the trim cell:
- At slow_cold, thrim_trim's start-up node st is left floating once RAIL has reached VIN. Its pull-up (xmbk) is off because RAIL is at VIN, and its pull-down (xmsb) is off because the trim cell's reference does not run below about 1 V at ss and -40 C. A 10 Gohm shunt on st alone carries the run past 0.73 V, while the same shunt on every node of thrim_code, thrim_ladder or the level shifters does not.
- At fast_hot the detector's latch (rdb, run, hold) flips while the core's bias is still settling. With VIN held at 1.0 V the loop was released at 10.2 us and held again at 13.0 us, which is a false release: at 1.0 V neither replica of the detector has headroom. The run stops at one of these flips. 100 fF on run carries a run with VIN held at 1.0 V through both flips, while 5 and 20 fF on run, or 100 fF on rdb, rne, rnd, rnh, rna or hold, do not. With the whole 1 ms ramp even 100 fF on run, or ngspice's cshunt of 100 fF on every node, stop at the release near 1.13 V.

With the 10 Gohm shunt on st, the slow_cold ramp stops again at 0.608 ms (VIN 1.10 V). Shunts of 100 Mohm on every node (ngspice's rshunt) carry the fast_hot ramp past the release, but VOUT then settles at 1.48 V, which no tap of the ladder can give, so that run shows the shunts and not the regulator: 10 nA per volt is comparable to the start-up, pull-up and reference currents of the bias and the rail.

The pattern is that each stop falls on a flip of a regenerative stage (the rail start-up, the bias start-up, the ready latch) that happens while everything around it is quasi-static. On a 10 us or 50 us ramp the same flips pass, and so do the 20 us edges of the dip to 1.0 V, which completes at all five corners with VOUT at most 1.204 V (doc/crossings.md). A 200 us ramp at fast_hot already stopped, at 0.85 V. In the failed steps the r3_cmc model of the ladder's rppd resistors warns that a node is beyond its vmax, whose default is 9.9e9 V, so the Newton iterations at the flip diverge, and the run never recovers from them however small the step. We did not find a setting that carries the runs without loading the circuit, so the runs are left failing in the crossing report rather than made to pass with shunts.

## The ready detector on the way down

The CI ready bench ramps VIN up to 2.2 V in 50 us and down at the same rate, and those runs complete at every corner. It prints the VIN at which the loop is released (release_v), the VIN at which it is held again (hold_v) and the VIN at which VOUT has fallen 1% below 1.200 V on the way down (lost_v). The own row ready_hold asks for hold_v - lost_v of at least 0, so the loop is held before it has lost its headroom and wound its gate down, and ready_hysteresis asks for release_v - hold_v of at least 20 mV.

| Corner | release_v | hold_v | lost_v | hold margin | hysteresis |
|---|---|---|---|---|---|
| tt | 1.298 V | 1.212 V | 1.214 V | -0.002 V | 0.086 V |
| slow_cold | 1.591 V | 1.473 V | 1.469 V | +0.005 V | 0.118 V |
| fast_hot | 1.154 V | 1.006 V | 1.219 V | -0.213 V | 0.148 V |
| fast_hot_1v8 | 1.154 V | 1.006 V | 1.219 V | -0.213 V | 0.148 V |

The figures are from `signoff sim signoff/thrim.toml ready --corner ...` on the schematic. The detector has hysteresis at every corner, but at fast and hot it releases below 1.2 V and holds again only near 1.0 V, so the loop runs without headroom from 1.22 V down to 1.0 V and its gate is at the bottom when VIN comes back. With VIN held at 1.0 V at fast_hot the detector also released for 2.8 us while the bias was still starting. ready_hold is on the pending list with these figures.


## With the extracted core

The same stop remains with the drawn core extracted, the 1e12 ohm node shunt and a 10 ns first step in the operating point: the 1 ms ramp at tt stops at 186.6 us (VIN 0.614 V) on the code buffer's inner node. A probe just before it shows VOUT at 10 uV, the code line g4 at 5.3 mV and the buffer's inner node jumping from 6 uV to 0.8 mV. The likely source, not yet proven by a run, is the level shifter's input device (its gate is g4), whose drain follows RAIL and couples into g4 while the buffer that drives g4 has no supply yet, so g4 sits a few millivolts above the buffer's own rail. That would be harmless in silicon, where junction leakage holds the node, but it leaves the buffer's low-voltage devices in a region where the step control fails. The ramps stay open.
