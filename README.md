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
       │  thrim_trim: clamped RAIL, undervoltage lockout, EN limiter, level shifters
       │     ▲ G[4:0] on VOUT
 TRIM ─┴─► thrim_ctl: sg13g2 synchroniser and stepper, two's complement to Gray
 CLK, RST_N ─►┘
```

| Cell | File | Contents |
|---|---|---|
| thrim_core | spice/thrim_core.spice, thrim_bias.spice, thrim_ea.spice; drawn by layout/thrim_core.py (`make layout`) | Bias, start-up, ready detector, soft-start, error amplifier |
| thrim_pass | spice/thrim_pass.spice | Pass device (3000 um), sense replica with its drain held near VOUT, gate pull-up |
| thrim_ladder | spice/thrim_ladder.spice | rppd ladder and tap tree, typed out by design/ladder/ladder.py |
| thrim_trim | spice/thrim_trim.spice | Clamped logic rail, undervoltage lockout (VIN against VREF), EN input, five level shifters |
| thrim_ctl | rtl/thrim_ctl.sv; spice/thrim_ctl.spice, generated from the routed netlist by flow/spice_netlist.py | Trim synchroniser and stepper on VOUT (155 cells, 21 flip-flops) |
| thrim_ctl_reset | spice/thrim_ctl_reset.spice, generated from spice/thrim_ctl.spice by flow/reset_view.py | The cells of thrim_ctl that act while RST_N is low, for the benches that hold it in reset (20 cells, 6 ties) |
| thrim | spice/thrim.spice | Top level with estimated wire loads: thrim_ctl and thrim_blocks, the analog cells |

Devices are sized from the gm/ID tables in design/gmid/, which `make gmid` writes from ngspice sweeps.

## Results

The table below holds every row of the specification and the project's own rows with its worst figure, where it was found (bench, corner and load), what it was simulated on and whether it is met. tools/datasheet.py writes it, here and in the datasheet, from the values of the sign-off run named under it. Rows that miss and every part of the specification not built yet are listed with their reasons in signoff/pending, which CI prints.

<!-- rows: written by tools/datasheet.py -->
<!-- end of rows -->

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.8 to 3.6 V | Input supply |
| VSS | ground | 0 V | |
| VOUT | output | 1.2 V | Regulated output, 0.1 to 10 mA |
| VREF | input | 0.6 V ±3% | Bandgap reference through 10 kohm, gates only |
| EN | input | 0 or VIN | High enables; low holds the pass gate at VIN and turns the bias off |
| TRIM[4:0] | input | 0 or 1.2 V | Trim step t in two's complement, VOUT = 2 VREF (1 + 0.0039 t) |
| CLK | input | 0 or 1.2 V | Trim clock, 1 MHz nominal, timed at 50 MHz |
| RST_N | input | 0 or 1.2 V | Reset of the trim logic, active low; while low the select follows TRIM |

## Model

thrim/model.py predicts VOUT from block runs at one corner: the ladder's fraction at every tap, and the amplifier's input error in a loop around the core whose feedback is exactly 0.5 VOUT, over VIN, load and temperature, with its finite gain, supply rejection and noise. The model bench (benches/model.py) makes those runs itself, trims the transistors of the whole regulator with the production procedure and evaluates the model at the code they ended on. In runs of `signoff sim signoff/thrim.toml model --corner CORNER -j 1`, one corner at a time with the core extracted, the model and the transistors agreed within 0.03 mV at all four corners (model_agreement, at most 3 mV). `make yield` predicts the trim yield over 1000 drawn parts at typical (100% in its last run) and writes doc/yield.md. The equations, the source of each parameter and the agreement figures are in the note on the model.

## Trim logic

thrim_ctl (rtl/thrim_ctl.sv) synchronises TRIM to CLK and moves the applied code one step per clock period, so a later trim change moves VOUT by 0.39% at a time. While RST_N is low, and after its release until the synchroniser and the applied code hold TRIM, its select output is the Gray code of TRIM itself, so a trimmed part never steps back towards the middle code. Its Icarus testbench checks it against a reference model over reset releases at nonzero codes, single and multiple steps and changes during a step (`make logic`), and the OpenROAD flow routes it on the kit's cells at the 50 MHz timing clock (`make flow`). The note on the trim logic gives the figures.

The datasheet is doc/datasheet.md.

## Drawn core

thrim_core (thrim_bias and thrim_ea) is drawn by layout/thrim_core.py, a klayout.db script that places the kit's PCells and wires them by hand-coded rows and channels; `make layout` writes build/layout/thrim_core.gds, which is never committed. The input pair and the soft-start device sit in common centroid with dummies at the ends, and the folding sinks, the PMOS mirror and the cascode pairs are interdigitated. `signoff run signoff/thrim_core.toml` gives DRC zero, an LVS match of 74 devices and 11 ports, and core_bias_startup of 10.0, 10.8 and 5.4 us at tt, slow_cold and fast_hot (limit 20 us), and reports the area as 19,618 um² (about 157 by 125 um), inside the plan's 0.02 mm². The note on the core layout describes the floorplan.

![thrim_core layout](doc/thrim_core_layout.png)

The picture is made by layout/plot.py (`make layout-plot`).

## Running

On a fresh machine of the project's kind (IHP SG13G2 in $PDK_ROOT, ngspice and signoff on the PATH):

```
make run          # the main job: the regulator powers the clocked logic at typical
bash .ci/run      # installs what the checks use, then runs make check: tests, own checks and sign-off
make crossings    # outside CI: short benches at process, passive, temperature and VIN crossings, and slow VIN ramps; writes doc/crossings.md
make headroom     # outside CI: Vds - Vdsat of the amplifier's devices at the four corners, on the schematic
make yield        # outside CI: trim yield of the model over 1000 drawn parts at typical; writes doc/yield.md
make flow         # the OpenROAD flow of thrim_ctl into build/flow, with its slack and routing figures
make logic        # the trim logic's Icarus testbench and reset test
python3 tools/plots.py                        # outside CI: the datasheet's curves, doc/plots/
python3 tools/datasheet.py --source '...'     # the datasheet's rows from the last signoff run
```

`make check` rebuilds the generated netlist and the core's layout, compares the netlist with the committed one, runs the tests in tests/, runs the own rule check on the drawn core (`make rules`) and the own stress check (`make stress`), runs `signoff run` on signoff/thrim_core.toml and on signoff/thrim.toml, and prints signoff/pending. On 8 cores a whole .ci/run on a clean clone with an empty HOME took 95 minutes for revision d57be25, the first with the trim logic wired in: 67 minutes of it were the regulator's benches, whose every Newton iteration now costs about five times as much (design review F12), and 17 minutes the planted faults. That run ended SIGNOFF FAIL: the rows and the Cc fault whose runs ngspice stopped, now in signoff/pending, and the Gray-order fault of the ladder, whose run bench stopped as well and which is now caught by the ladder bench's own row ladder_step instead.

## Own rule check

Sign-off runs the kit's whole DRC deck on the drawn core. Besides that, tools/rules.py measures two of the kit's rules on build/layout/thrim_core.gds in the project's own code: latch-up rule LU.b, and the space beside a wide line (M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR). It prints one line per rule with its count of violations and the worst case, and exits non-zero on a violation or on a layout it cannot read.

N+ areas and substrate ties are derived as in the kit's deck. An N+ area is Activ outside pSD and nSD.block, in the substrate (outside NWell and PWell.block), and a tie is Activ under pSD in the substrate. The kit's deck flags an N+ area only when no part of it lies within 20 um of a tie, while the specification asks that every part does, so we check every part, with the Euclidean distance. The wide-line rules are measured as the deck measures them. A line is wide where it survives shrinking and regrowing by half the width, and a space is flagged when it is below the limit over a projected run longer than the rule's run. Note that the kit's deck only checks TM2.bR when its recommended rules are enabled.

## Sign-off

The project needs the `signoff` tool, which is installed on the machine and is not part of this repository. `signoff run signoff/thrim.toml` runs every bench at the corners of the locked limits (signoff/thrim.limits.toml, an equal copy of the locked file) with the drawn core's extracted netlist, and judges each figure. `signoff run signoff/thrim_core.toml` checks the drawn core itself: DRC, LVS, extraction and its start-up row (signoff/thrim_core.limits.toml, also an equal copy of a locked file). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so the design is not signed off yet.

## Trim procedure

The production trim is Python product code in thrim/trim.py. It reads VOUT at 27 C, 3.3 V and 1 mA with t = 0, computes t from the reading, applies it and reads again, and it refuses a result that moved the wrong way or by the wrong amount. The trim bench (benches/trim.py) runs this procedure on the transistors in one ngspice session, so the trim and its check see the same mismatch draw.
