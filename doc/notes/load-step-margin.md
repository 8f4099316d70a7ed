# Load-step margin before drawing the core

With the load step drawing its specified current (the first cut stepped a conductance, which gave back
about 11% of the load in the dip), the undershoot was 157.5 mV at fast_hot_1v8 and 143.6 mV at
fast_hot on the schematic, against a limit of 150 mV and a design target of 120 mV.

## What sets the dip

A probe of the fast_hot_1v8 step shows the dip bottoming 250 ns into the 1 us edge, at 2.6 mA of
load. In that time the gate falls 0.24 V, and nearly all of that charge comes through Cc: the folding
node hardly moves, and the input pair, fully switched by the 80 mV error at fb, adds only half its
2.7 uA tail. The dip is therefore close to C_gate x dV_gate / Cc, and the adaptive bias barely
matters. Filtering the adaptive line four times faster took 2 mV off.

## Attempts

| Attempt | Change | Undershoot, fast_hot_1v8 | Worst phase margin |
|---|---|---|---|
| 0 | first cut, current-step bench | 157.5 mV | 49.2 deg (slow_cold, 1 mA) |
| 1 | adaptive filter 4 times faster | 154.9 mV | not run |
| 2 | Cc 7 to 10 pF | 129.0 mV | 40.8 deg (slow_cold, 1 mA) |
| 3 | plus NMOS cascodes 40/1 to 160/1 um, new cascode bias | 119 mV | 44.5 deg |
| 4 | plus input pair W/L 100 to 25 (30/1.2 um), sense ratio kept at 1/430 | 120.6 mV (Cc 10 pF) | 46.2 deg |
| 5 | Cc 9.5 pF | 122.3 mV | 47.8 deg (slow_cold, 1 mA) |

Raising Cc raises the crossover above the zero beta*gm1/Cc (it runs near gm_pass*Cc/(C_gate*C_out))
and lowers the folding pole gm_c/Cc, so the phase margin at 1 and 10 mA fell. The wide cascodes
keep gm_c up for little extra capacitance on fbo beside Cc. The lower W/L of the input pair moves
the zero down against the crossover, which gave back 4 deg at 1 mA. A sense ratio of 1/250 gave
4 deg more but put the cascodes and the bias devices into triode at 1.8 V and 10 mA, where PSRR at
DC fell to 33 dB, so it was not kept. Twice the static bias gave 1.8 deg for 9 uA of Iq.

Attempt 5 is the design: 122 mV worst (fast_hot_1v8) against the 120 mV target, and 47.8 deg
worst against the 52 deg target. Both are short of the plan's targets and inside the limits with
28 mV and 2.8 deg to spare; the extracted core is the proof. Figures are from
`signoff sim signoff/thrim.toml load_step` and `loop` on the schematic at the four corners.
