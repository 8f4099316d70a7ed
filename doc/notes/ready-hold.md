# Undervoltage lockout ahead of the ready detector

The core's ready detector compares VIN with two NMOS thresholds, so its hold point spreads by about 0.44 V over the corners. At fast and hot it held the loop again only near 0.93 V, while the loop had already lost its headroom at 1.23 V. Because thrim_core is drawn, we left the detector alone and put an undervoltage lockout in thrim_trim, which is not drawn. The lockout gates ENB, so below its threshold the core is disabled exactly as with EN low, and hold is asserted. When VIN comes back the core restarts through its own bias start-up and soft-start.

## The circuit

VIN is divided by 9.2 Mohm of rhigh (35, 25 and 2 units of 50 um, 0.36 uA at 3.3 V) and the tap uv is compared with VREF, which thrim_trim now takes as a port. The threshold is set by the resistor ratio and the bandgap, so it does not move with the transistor thresholds. While the lockout holds, the bottom 2 units are shorted, so uv reaches VREF at 1.44 V on the way up and at 1.38 V on the way down.

| Device | Role |
|---|---|
| xruv1, xruv2, xruv3 | Divider from VIN, tap uv |
| xmuvh | Shorts xruv3 while held (hysteresis) |
| xmuvt, xmuva, xmuvb, xmuvd, xmuvm | PMOS pair on RAIL with an NMOS mirror, tail copied from the trim reference |
| xmuvs | 7% of the reference on the output, so a starved tail reads as low VIN |
| xmuvq, xmuvp, xcuvb | Second stage, uvb high while VIN is low, lifted with RAIL before the reference runs |
| xmokn, xmokp, xmobn, xmobp | ok and okb |
| xmen1s, xmen1q | Turn the first EN inverter into a NAND with ok |

The comparator runs from RAIL, which equals VIN to within 5 mV near the thresholds. Its currents come from the trim cell's reference, which runs at only about 40 nA a branch with RAIL near 1.4 V at tt, so on the bench's 44 mV/us ramp the lockout acts about 1.3 us after uv crosses VREF. That moves the bench's hold down by about 55 mV from the static value. Doubling the tail current gained only 5 mV on the trim cell deck, so we kept it.

Static thresholds come from the trim cell alone with VIN ramped ten times slower than the ready bench (2.2 V in 500 us), on the schematic.

| Corner | Release | Hold |
|---|---|---|
| tt | 1.457 V | 1.374 V |
| slow_cold | 1.455 V | 1.368 V |
| fast_hot | 1.462 V | 1.382 V |

## Attempts

The figures are from `signoff sim signoff/thrim.toml ready --corner tt,slow_cold,fast_hot,fast_hot_1v8 -j 2`, with the extracted core and the other cells on the schematic. The ready bench ramps VIN itself, so fast_hot_1v8 gives the same figures as fast_hot and is not listed again.

| Attempt | Corner | release_v | hold_v | lost_v | Hold margin | Hysteresis |
|---|---|---|---|---|---|---|
| Detector alone (before) | tt | 1.370 V | 1.169 V | 1.226 V | -0.057 V | 0.201 V |
| | slow_cold | 1.669 V | 1.449 V | 1.444 V | +0.004 V | 0.220 V |
| | fast_hot | 1.158 V | 0.926 V | 1.231 V | -0.304 V | 0.231 V |
| 1. Lockout with a keeper on uvb | tt | 1.496 V | 1.317 V | 1.314 V | +0.003 V | 0.179 V |
| | slow_cold | 1.507 V | 1.450 V | 1.445 V | +0.004 V | 0.057 V |
| | fast_hot | 1.494 V | 1.334 V | 1.331 V | +0.003 V | 0.160 V |
| 2. Keeper removed | tt | 1.495 V | 1.318 V | 1.315 V | +0.003 V | 0.177 V |
| | slow_cold | 1.506 V | 1.450 V | 1.445 V | +0.004 V | 0.057 V |
| | fast_hot | 1.492 V | 1.335 V | 1.332 V | +0.003 V | 0.157 V |
| 3. Hysteresis switch driven by okb | tt | 1.494 V | 1.320 V | 1.317 V | +0.003 V | 0.174 V |
| | slow_cold | 1.506 V | 1.450 V | 1.445 V | +0.004 V | 0.057 V |
| | fast_hot | 1.492 V | 1.337 V | 1.334 V | +0.003 V | 0.155 V |

Two earlier cuts were run on the trim cell alone and never reached the ready bench. With a 75 nA tail and 37 fF on uvb the lockout acted 2 to 3 us late and held at 1.09 to 1.20 V, so we doubled the tail, cut the capacitor to 9 fF and raised the divider's hold point.

The keeper of attempt 1 made the trim cell stop on a 500 us ramp at tt and slow_cold (time step too small at the flip), so attempt 2 removed it, since xcuvb and the pull-up already keep uvb high at power-up. Attempt 2 then stopped the stress bench at 4.5 us, again at the flip. With the switch on okb (attempt 3), the stress bench and the slow trim cell ramps at three corners complete.

A whole sign-off run of attempt 3 on its own (without the sense replica's cascode of the note on slow VIN ramps) then stopped in the power-up operating point, ngspice's 20 us supply ramp, of six decks: line at tt and slow_cold, psrr at slow_cold and 0.1 mA, loop at slow_cold and 1 mA and at fast_hot_1v8 and 0.1 mA, and noise at fast_hot_1v8. A fourth attempt with shorter copies on pb passed those six but stopped five others, and ideal resistors in place of the divider still stopped one. The set of failing decks moves with every small change, as the note on slow VIN ramps describes for the 1 ms ramps. We kept attempt 3, and gave the PSRR, loop and line benches power-up steps of 10 ns. With the replica's cascode added as well, the clean-clone sign-off run completes every deck at the four corners (README, results).

## Reading the hold margin

Once the lockout holds, the core pulls the gate up and the 1 mA load takes VOUT 1% low in about 70 ns. lost_v therefore now follows hold_v by 3 mV, and the row reads a small positive margin at every corner where the lockout holds first. The real margin is against the VIN at which the running loop lost its headroom before, 1.226 V at tt and 1.231 V at fast_hot, which is 94 mV and 106 mV.

At slow_cold the loop loses its headroom at 1.445 V, above the lockout's hold, and the core's detector still holds first at 1.450 V as before. That +0.004 V is the thinnest margin left. At slow_cold the detector already reads ready while the core is disabled (rdb is low from VIN = 1.45 V), so hold falls as soon as the lockout lets ENB go low. release_v there is now the lockout's 1.506 V instead of 1.669 V. The loop has headroom at that VIN and the soft-start begins from zero, so the output still rises slowly.

## Other rows

| Row | tt | slow_cold | fast_hot | fast_hot_1v8 |
|---|---|---|---|---|
| startup_settle | 17.3 us | 31.3 us | 12.8 us | 18.2 us |
| startup_peak | 1.200 V | 1.200 V | 1.201 V | 1.200 V |
| bias_startup | 10.0 us | 10.7 us | 5.5 us | 9.0 us |
| iq | 20.60 uA | | | |

These are from `signoff sim signoff/thrim.toml BENCH --corner ...` on the extracted core. Iq rose by 0.53 uA, of which the divider takes 0.36 uA. `make stress` (schematic, fast and hot) reports no device over 3.3 V, with a worst Vgs of 3.013 V and a worst Vgd of 3.163 V. EN low still disables the regulator, and with EN left open the startup deck at tt kept VOUT below 7 mV.
