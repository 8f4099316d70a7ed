# Slow VIN ramps

On a slow ramp the regulator should stay off until the ready detector releases it, start through the soft-start, and never take VOUT above 1.32 V. On the way down the detector must hold the loop again before the loop has run out of headroom. The benches for this are benches/slow_ramp.sp (0 to VIN in 1 ms, held for 0.2 ms, down to 0 in 1 ms, at 1 mA), benches/vin_dip.sp (VIN at its corner value, down to 1.0 V and back with 20 us edges) and the falling half of benches/ready.sp, which CI runs. The first two run only in `make crossings`.

## Results

The runs below are from `make crossings` (doc/crossings.md) on the final circuit, with the extracted core, the undervoltage lockout and the sense replica's cascode. VOUT never passes 1.32 V, on a 1 ms ramp or on a dip, and on the way down the loop is held before VOUT has fallen 1% (hold margin at least 0).

| Corner | 1 ms ramp: peak | Release | Hold | Hold margin | Dip to 1.0 V, 1 mA: peak | Dip to 1.4 V, 10 mA: peak |
|---|---|---|---|---|---|---|
| ss -40 C 1.8 V, wcs | 1.200 V | 1.556 V | 1.521 V | +0.17 mV | 1.201 V | 1.204 V |
| sf -40 C 1.8 V | 1.200 V | 1.517 V | 1.474 V | +0.16 mV | 1.201 V | 1.201 V |
| sf -40 C 3.6 V | 1.200 V | 1.519 V | 1.470 V | +0.32 mV | 1.203 V | 1.208 V |
| ff 105 C 3.6 V, bcs | 1.201 V | 1.461 V | 1.383 V | +0.23 mV | 1.204 V | 1.209 V |
| tt 27 C 3.3 V | 1.200 V | 1.456 V | 1.376 V | +0.24 mV | 1.203 V | 1.209 V |

Each 2.2 ms ramp took 17 to 46 CPU minutes. The dip to 1.4 V holds the loop at the two cold corners (VOUT falls to 0 and restarts through the soft-start) and keeps it running at fast_hot and tt, where VOUT stays within 3 mV of 1.200 V.

## Why the 1 ms ramps stopped

With the 1 us step that the ramp's length allows, every 1 ms ramp used to stop with "timestep too small" (VIN 0.73 V at slow_cold, 0.66 and 0.68 V at sf -40 C, 1.13 V at fast_hot and 0.61 V at tt). The node that ngspice names, the code buffer's inner node xcode.xbuf4.net1, is only the first node of the matrix. In the failed Newton steps every node is NaN: the line bench at ss -40 C, 1.8 V, which stopped in the same way during its power-up, printed NaN on every node in its failed DC step.

The stops fall on flips that happen while the neighbouring nodes are quasi-static. At tt the first is the level shifters' inner node b falling as RAIL passes 0.5 V, with VOUT and the code lines still at millivolts. With an ideal resistor ladder the same run passed that point and stopped at 342 us (VIN 1.13 V), where the ready latch (rdb) flips. We cut the first case down to a small deck with thrim_trim, thrim_ladder, thrim_code and the output load alone, which stops at 185.6 us as the whole regulator does. In that deck:

| Change | Result |
|---|---|
| Code lines held by ideal sources, or by 100 kohm to ground | passes |
| VOUT held at 0 V by a source | passes |
| No ladder | passes |
| Ladder's rppd resistors replaced by ideal resistors | stops at 185.6 us |
| Code cells rebuilt from the high-voltage devices | stops at 185.6 us |
| trap, maxord 1, itl4 100, gmin 1e-15, abstol 1e-13 with vntol 1e-7, reltol 1e-3, xmu 0.1, uic | stops within 1.5 us of 185.6 us |
| Maximum step 10 ns | passes |

So the stop needs the tree switches, the unpowered code cells and the level shifters together. It is neither the resistor model (r3_cmc) nor the low-voltage device model alone, and we did not find the device whose evaluation gives the NaN. What the runs show is that the step control lets a 1 us step run into the flip, and that from the point it accepted there, Newton ends in NaN at any smaller step. With at most 10 ns a step every flip is resolved, so the slow-ramp bench now runs with a 10 ns maximum step. A whole 2.2 ms run then takes about 20 minutes.

Two states that these runs first pointed to are real but harmless. At slow_cold the trim cell's start-up node st is left high-impedance once RAIL has reached VIN, until the reference runs. With VIN held at 1.0 V at fast_hot the ready latch released the loop for 2.8 us while the bias was still starting; the undervoltage lockout now keeps the core disabled there (note on the ready hold).

## The loop latched in dropout

The first complete ramp at fast_hot, before the lockout, took VOUT to 2.11 V at 0.59 ms. The ready detector had released the loop at VIN 1.14 V, below 1.2 V, so the loop ran in dropout with its gate at the bottom. The sense replica then sat in saturation with its drain at the bias diode, while the pass device was in triode with a few millivolts across it, so the replica reported many times the real load current. The adaptive bias raised the folding sinks with it, but the tail, which is a copy of the same bias, had no headroom left at that VIN and could not follow, and the output stage pulled the gate down harder. VOUT followed VIN until VIN reached 2.1 V. A dip of VIN from 3.6 to 1.4 V and back in 20 us edges, at 10 mA, latched the loop in the same way at fast_hot and at tt (VOUT 1.80 and 1.73 V on the way back), while dips to 1.5 V and above were clean.

The replica's drain is now held near VOUT by a cascode (xmsc) whose gate sits one Vsg below VOUT (xmsd, with about 1 uA through rhigh), so the replica sees the pass device's Vds in dropout as well. In runs made with it before the lockout was added (fast_hot, extracted core, the crossing deck's header), the dip to 1.4 V at 10 mA peaked at 1.209 V and a dip into dropout to 1.2 V at 1 mA at 1.270 V. The load step and the phase margin moved by 0.2 mV and 0.3 deg (`signoff sim` of load_step at fast_hot_1v8 and loop at slow_cold, 1 mA). The lockout keeps the loop off below about 1.37 V as well, so the latch is now guarded twice.

## The ready detector on the way down

The CI ready bench ramps VIN up to 2.2 V in 50 us and down at the same rate, and those runs complete at every corner. It prints the VIN at which the loop is released (release_v), the VIN at which it is held again (hold_v) and the VIN at which VOUT has fallen 1% below 1.200 V on the way down (lost_v). The own row ready_hold asks for hold_v - lost_v of at least 0, so the loop is held before it has lost its headroom and wound its gate down, and ready_hysteresis asks for release_v - hold_v of at least 20 mV. The note on the ready hold gives the figures with the lockout.
