# Thrim

Thrim is a capacitor-less low-dropout regulator, a hard macro on IHP SG13G2, that makes the 1.2 V core supply of a microcontroller from a 1.8 to 3.6 V input. Its only output capacitor is the core's own 1 nF of cap_cmim decoupling, and it powers the core's switching logic directly. After a one-point production trim at 27 C, 3.3 V and 1 mA the output is held within 1.5% of 1.200 V over -40 to 105 C, the whole input range and loads from 0.1 to 10 mA.

A single folded-cascode error amplifier with an sg13_hv PMOS input pair drives the gate of an sg13_hv PMOS pass device. Its tail and folding currents follow a 1/430 replica of the pass current (adaptive bias), and its 9.5 pF compensation capacitor returns VOUT into the low-impedance folding node (cascode compensation), so the loop stays stable while the output pole moves a hundredfold with load. The output is set by an rppd ladder with 32 taps, 0.39% apart, which a Gray-coded tree of sg13_hv switches passes to the amplifier.

## Block diagram

```
 VIN ──┬───────────────────────────┬──────────────────────┐
       │ thrim_core                │ thrim_pass           │
 EN ──►│  thrim_bias: beta mult.,  │  pass PMOS ──────────┼──► VOUT ──┬── 1 nF cap_cmim
       │  start-up, ready, soft-   │  1/430 sense replica │           └── sg13g2 logic
       │  start, PUB drive         │  gate pull-up        │
 VREF ─┼─► thrim_ea ── gate ──────►│                      │
 (10k) │     ▲ fb   ▲ Cc from VOUT │                      │
       │     │      └── sense current (adaptive bias)     │
       │  thrim_ladder: rppd ladder, Gray-ordered tap tree ◄── VOUT
       │     ▲ S[4:0], SB[4:0] on RAIL
       │  thrim_trim: clamped RAIL, EN limiter, level shifters
       │     ▲ G[4:0] on VOUT
 TRIM ─┴─► thrim_code: sg13g2 XOR gates, two's complement to Gray
```

| Cell | File | Contents |
|---|---|---|
| thrim_core | spice/thrim_core.spice, thrim_bias.spice, thrim_ea.spice; drawn by layout/thrim_core.py (`make layout`) | Bias, start-up, ready detector, soft-start, error amplifier |
| thrim_pass | spice/thrim_pass.spice | Pass device (3000 um), sense replica, gate pull-up |
| thrim_ladder | spice/thrim_ladder.spice | rppd ladder and tap tree, typed out by design/ladder/ladder.py |
| thrim_trim | spice/thrim_trim.spice | Clamped logic rail, EN input, five level shifters |
| thrim_code | spice/thrim_code.spice | Four XOR gates and a buffer on VOUT |
| thrim | spice/thrim.spice | Top level with estimated wire loads |

Devices are sized from the gm/ID tables in design/gmid/, which `make gmid` writes from ngspice sweeps.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.8 to 3.6 V | Input supply |
| VSS | ground | 0 V | |
| VOUT | output | 1.2 V | Regulated output, 0.1 to 10 mA |
| VREF | input | 0.6 V ±3% | Bandgap reference through 10 kohm, gates only |
| EN | input | 0 or VIN | High enables; low holds the pass gate at VIN and turns the bias off |
| TRIM[4:0] | input | 0 or 1.2 V | Trim step t in two's complement, VOUT = 2 VREF (1 + 0.0039 t) |

## Results

The figures below are from one `signoff run signoff/thrim.toml` on this revision (SIGNOFF OPEN), simulated on the schematic with estimated wire loads; each is the worst over the row's loads, VREF values and seeds at that corner. No layout is drawn yet, so no figure is from an extracted layout, and the model does not exist yet. The whole table at every corner is written by `signoff run` to build/signoff/thrim/spec/table.md.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| vout_trimmed: error after trim, 10 seeds, VREF ±3% | at most 1.5% | 0.53% | 0.64% | 0.50% | schematic |
| regulate_typical, regulate: error while the logic runs, middle code | at most 1.5% | 1.13% | 0.21% | 1.37% | schematic |
| logic_supplied: wrong logic cycles | 0 | 0 | 0 | 0 | schematic |
| psrr_dc at 0.1 and 10 mA | at least 50 dB | 63.5 dB | 66.1 dB | 51.7 dB | schematic (binding on the extracted core) |
| psrr_100k at 0.1 and 10 mA | at least 20 dB | 29.9 dB | 31.6 dB | 30.0 dB | schematic (binding on the extracted core) |
| psrr_1m (stretch) | at least 30 dB | 20.0 dB | 18.0 dB | 21.1 dB | schematic, missed |
| undershoot, 0.1 to 10 mA in 1 us | at most 150 mV | 112 mV | 106 mV | 134 mV | schematic (binding on the extracted core) |
| overshoot, 10 to 0.1 mA in 1 us | at most 150 mV | 28 mV | 24 mV | 37 mV | schematic (binding on the extracted core) |
| line_1v8: VOUT at 1.8 V against 3.3 V, 10 mA | at most 0.5% | 0.010% | 0.011% | 0.001% | schematic |
| phase_margin at 0.1 and 10 mA | at least 45 deg | 50.9 deg | 49.7 deg | 53.4 deg | schematic |
| phase_margin_mid at 1 mA | at least 45 deg | 50.6 deg | 49.2 deg | 54.0 deg | schematic |
| startup_settle, 10 us VIN ramp | at most 50 us | 14.8 us | 27.4 us | 10.7 us | schematic |
| startup_peak | at most 1.32 V | 1.201 V | 1.201 V | 1.202 V | schematic |
| bias_startup | at most 20 us | 7.5 us | 9.8 us | 7.5 us | schematic |
| iq at 3.3 V, 0.1 mA | at most 50 uA | 18.3 uA | | | schematic |
| noise, 10 Hz to 100 kHz (stretch, estimate from .noise) | at most 100 uVrms | 71.9 uVrms | 61.4 uVrms | 82.6 uVrms | schematic |
| ready_release (own row) | at most 1.75 V | 1.30 V | 1.59 V | 1.15 V | schematic |
| model_agreement | at most 3 mV | | | | not built |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_violations | | | | | not built |

Rows that miss, and every part of the specification that is not built yet, are listed with their reasons in signoff/pending, which CI prints.

## Running

On a fresh machine of the project's kind (IHP SG13G2 in $PDK_ROOT, ngspice and signoff on the PATH):

```
make run          # the main job: the regulator powers the clocked logic at typical
bash .ci/run      # installs what the checks use, then runs make check: tests, own checks and sign-off
make crossings    # outside CI: short benches at process, passive, temperature and VIN crossings, and slow VIN ramps; writes doc/crossings.md
```

`make check` rebuilds the generated netlist and compares it with the committed one, runs the tests in tests/, runs the own rule check on the drawn core (`make rules`) and the own stress check (`make stress`), runs `signoff run` on signoff/thrim.toml and prints signoff/pending.

## Own rule check

Sign-off runs the kit's whole DRC deck on the drawn core. Besides that, tools/rules.py measures two of the kit's rules on build/layout/thrim_core.gds in the project's own code: latch-up rule LU.b, and the space beside a wide line (M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR). It prints one line per rule with its count of violations and the worst case, and exits non-zero on a violation or on a layout it cannot read.

N+ areas and substrate ties are derived as in the kit's deck. An N+ area is Activ outside pSD and nSD.block, in the substrate (outside NWell and PWell.block), and a tie is Activ under pSD in the substrate. The kit's deck flags an N+ area only when no part of it lies within 20 um of a tie, while the specification asks that every part does, so we check every part, with the Euclidean distance. The wide-line rules are measured as the deck measures them. A line is wide where it survives shrinking and regrowing by half the width, and a space is flagged when it is below the limit over a projected run longer than the rule's run. Note that the kit's deck only checks TM2.bR when its recommended rules are enabled.

## Sign-off

The project needs the `signoff` tool, which is installed on the machine and is not part of this repository. `signoff run signoff/thrim.toml` runs every bench at the corners of the locked limits (signoff/thrim.limits.toml, an equal copy of the locked file) and judges each figure. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so the design is not signed off yet.

## Trim procedure

The production trim is Python product code in thrim/trim.py. It reads VOUT at 27 C, 3.3 V and 1 mA with t = 0, computes t from the reading, applies it and reads again, and it refuses a result that moved the wrong way or by the wrong amount. The trim bench (benches/trim.py) runs this procedure on the transistors in one ngspice session, so the trim and its check see the same mismatch draw.
