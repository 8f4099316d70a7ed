# Thrim datasheet

Thrim is a capacitor-less low-dropout regulator, a hard macro on IHP SG13G2. It makes the 1.2 V core supply of a microcontroller from a 1.8 to 3.6 V input, with the core's own 1 nF of cap_cmim decoupling as its only output capacitor, and it powers the core's switching logic directly. After a one-point production trim at 27 C, 3.3 V and 1 mA, VOUT is held within 1.5% of 1.200 V over -40 to 105 C, the whole input range and loads from 0.1 to 10 mA.

## Functions

| Function | Operation |
|---|---|
| Regulation | A folded-cascode amplifier with an sg13_hv PMOS input pair drives a 3000 um sg13_hv PMOS pass device. Its bias follows a 1/430 replica of the pass current, and its 9.5 pF compensation returns VOUT into the folding node, so one loop covers 0.1 to 10 mA. |
| Output setting | An rppd ladder with 32 taps 0.39% apart. A Gray-ordered tree of switches passes the selected tap to the amplifier, so one trim step moves one select line. |
| Enable | EN high enables. EN low, or an open EN pin, holds the pass gate at VIN and turns the bias off. |
| Undervoltage lockout | Below about 1.37 V on a falling VIN the regulator is disabled as with EN low, and it restarts through its soft-start once VIN is above about 1.46 V (static thresholds at tt, set by a resistor ratio against VREF). |
| Ready detector and soft-start | The loop is released only when replicas of the input pair and a tree switch have headroom. VOUT then rises as twice the soft-start voltage, with no overshoot. |
| Trim input | TRIM[4:0] is the step t in two's complement, -16 to +15, and VOUT = 2 VREF (1 + 0.0039 t). |

The trim logic thrim_ctl, which synchronises TRIM to a clock and steps the applied code one step per clock period, is built, verified and routed, but in this revision the select lines still come from the combinational thrim_code, and CLK and RST_N are not yet ports of the macro.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.8 to 3.6 V | Input supply |
| VSS | ground | 0 V | |
| VOUT | output | 1.2 V | Regulated output, 0.1 to 10 mA, 1 nF of cap_cmim on the core side |
| VREF | input | 0.6 V ±3% | Bandgap reference through 10 kohm, gates only |
| EN | input | 0 or VIN | High enables |
| TRIM[4:0] | input | 0 or 1.2 V | Trim step t in two's complement |

Note that the disabled pass device holds VIN on its gate while VOUT is at 0 V, which puts up to 3.6 V across its gate oxide towards the drain. Every other sg13_hv gate sees at most 3.18 V at VIN = 3.6 V (own stress check, `make stress`, fast and hot).

## Trim procedure

Production reads VOUT at 27 C, 3.3 V and 1 mA with t = 0, computes t = round((1.200 V / VOUT - 1) / 0.0039), applies it and reads again. Where the measured step puts a neighbouring code nearer 1.200 V, it takes one more step and a third reading. A result that moved the wrong way, or by far more or less than the expected step, is refused. The procedure is thrim/trim.py.

As an example, the model bench at tt with VREF at 0.618 V (`signoff sim signoff/thrim.toml model --corner tt --at vref=0.618`, extracted core) read 1.2361 V at t = 0. That gives (1.2 / 1.2361 - 1) / 0.0039 = -7.49, so t = -7, where the part read 1.2024 V. The measured step of 4.81 mV puts no other code nearer the target, so the part is trimmed at t = -7, 0.20% from 1.200 V.

## Specification rows

The table is written by tools/datasheet.py from the values of the sign-off run that it names. The regulator's benches ran with the drawn core's extracted netlist and the other cells on the schematic with estimated wire loads, the model row compares the Python model with those transistors, and the logic and flow rows come from Icarus Verilog and the routed trim logic.

<!-- rows: written by tools/datasheet.py -->
<!-- end of rows -->

## Area

The drawn core (bias, ready detector, soft-start and error amplifier) takes 19,618 um², about 157 by 125 um (`signoff run signoff/thrim_core.toml`). The rest is not drawn yet. A first estimate from the device areas is about 25,000 um² more: the pass device and its replica about 5,000 um², the ladder with its tree about 3,000 um², the trim cell with its 4 pF rail reservoir, the lockout's 9.2 Mohm divider and the level shifters about 7,000 um², and the routed trim logic 9,300 um² (its die from the flow, mostly the margin of the power ring).

## Curves

Each plot is made by tools/plots.py from the tt deck of the bench named under it, with the extracted core.

| | |
|---|---|
| ![PSRR](plots/psrr.png) | ![Loop gain](plots/loop.png) |
| PSRR against frequency at 0.1 and 10 mA | Loop gain and phase at 0.1, 1 and 10 mA |
| ![Load step](plots/load_step.png) | ![Start-up](plots/startup.png) |
| Load step from 0.1 to 10 mA and its release, 1 us edges | Start-up on a 10 us VIN ramp |
| ![VOUT against VIN](plots/dc.png) | ![Noise](plots/noise.png) |
| VOUT against VIN at 0.1, 1 and 10 mA | Output noise density, estimate from .noise |

## Open items

signoff/pending lists what is not met or not built, with its reason: the stretch rows psrr_1m and noise, the wiring of thrim_ctl into the macro, the power-down mode, and the crossing runs that ngspice could not complete.
