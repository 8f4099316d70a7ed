# Thrim datasheet

Thrim is a capacitor-less low-dropout regulator, a hard macro on IHP SG13G2. It makes the 1.2 V core supply of a microcontroller from a 1.8 to 3.6 V input, with the core's own 1 nF of cap_cmim decoupling as its only output capacitor, and it powers the core's switching logic directly. After a one-point production trim at 27 C, 3.3 V and 1 mA, VOUT is held within 1.5% of 1.200 V over -40 to 105 C, the whole input range and loads from 0.1 to 10 mA.

The regulation rows hold with the run bench's logic, which draws about 20 pC a clock period beside a resistive load (the block drew 1.01 mA at 50 MHz from an ideal 1.2 V supply at tt and 27 C in its bring-up run on the schematic; note 'Run bench and its logic load, first attempts', opening paragraphs). The charge of each clock edge comes from the 1 nF, so VOUT dips by about that charge over 1 nF, and a load step with edges faster than 1 us dips it further than the undershoot row.

## Functions

| Function | Operation |
|---|---|
| Regulation | A folded-cascode amplifier with an sg13_hv PMOS input pair drives a 3000 um sg13_hv PMOS pass device. Its bias follows a 1/430 replica of the pass current, and its 9.5 pF compensation returns VOUT into the folding node, so one loop covers 0.1 to 10 mA. |
| Output setting | An rppd ladder with 32 taps 0.39% apart. A Gray-ordered tree of switches passes the selected tap to the amplifier, so one trim step moves one select line. |
| Enable | EN high enables. EN low, or an open EN pin, holds the pass gate at VIN and turns the bias off. |
| Undervoltage lockout | Below about 1.37 V on a falling VIN the regulator is disabled as with EN low, and it restarts through its soft-start once VIN is above about 1.46 V (static thresholds at tt, set by a resistor ratio against VREF). |
| Ready detector and soft-start | The loop is released only when replicas of the input pair and a tree switch have headroom. VOUT then rises as twice the soft-start voltage, with no overshoot. |
| Trim input | TRIM[4:0] is the step t in two's complement, -16 to +15, and VOUT = 2 VREF (1 + 0.0039 t). |
| Trim logic | While RST_N is low the select word is the Gray code of TRIM, with no clock needed. After RST_N rises, TRIM is synchronised to CLK and the applied code moves one step per CLK period towards it. TRIM's bits are synchronised one by one, so a word whose bits change across a rising CLK edge can first cost one step the wrong way. A trim change of any size moves VOUT by 0.39% at a time. A part trimmed to a nonzero code keeps it through the release of RST_N. |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.8 to 3.6 V | Input supply |
| VSS | ground | 0 V | |
| VOUT | output | 1.2 V | Regulated output, 0.1 to 10 mA, 1 nF of cap_cmim on the core side |
| VREF | input | 0.6 V ±3% | Bandgap reference through 10 kohm, gates only |
| EN | input | 0 or VIN | High enables |
| TRIM[4:0] | input | 0 or 1.2 V | Trim step t in two's complement |
| CLK | input | 0 or 1.2 V | Trim clock, 1 MHz nominal, timed at 50 MHz |
| RST_N | input | 0 or 1.2 V | Reset of the trim logic, active low |

Note that the disabled pass device holds VIN on its gate while VOUT is at 0 V, which puts up to 3.6 V across its gate oxide towards the drain. Every other sg13_hv gate sees at most 3.16 V at VIN = 3.6 V (own stress check, `make stress`, fast and hot, schematic with the trim logic's reset view).

## Trim procedure

Production reads VOUT at 27 C, 3.3 V and 1 mA with t = 0, computes t = round((1.200 V / VOUT - 1) / 0.0039), applies it and reads again. Where the measured step puts a neighbouring code nearer 1.200 V, it takes one more step and a third reading. A result that moved the wrong way, or by far more or less than the expected step, is refused. The procedure is thrim/trim.py.

As an example, the model bench at tt with VREF at 0.618 V (`signoff sim signoff/thrim.toml model --corner tt --at vref=0.618`, extracted core) read 1.2361 V at t = 0. That gives (1.2 / 1.2361 - 1) / 0.0039 = -7.49, so t = -7, where the part read 1.2024 V. The measured step of 4.81 mV puts no other code nearer the target, so the part is trimmed at t = -7, 0.20% from 1.200 V.

## Specification rows

The table is written by tools/datasheet.py from the values of the sign-off run that it names. The regulator's benches ran with the drawn core's extracted netlist and the other cells on the schematic with estimated wire loads, the model row compares the Python model with those transistors, and the logic and flow rows come from Icarus Verilog and the routed trim logic. The phase margin rows hold with a resistive load of 1.2 V / I at a load current I, as a clocked core draws. With a constant-current load of 10 mA the margin falls below 45 degrees with slow transistors at 3.6 V and -40 C.

<!-- rows: written by tools/datasheet.py -->
| Row | Limit | Figure | Where | From | Status |
|---|---|---|---|---|---|
| vout_trimmed: VOUT error from 1.200 V after trim, worst over VIN 1.8 to 3.6 V, -40 to 105 C and 0.1 to 10 mA (transistors) | at most 1.5 % | 0.4697 % | trim bench, fast_hot, VREF 0.582 V, mismatch sample 2 | extracted core, schematic elsewhere | met |
| psrr_dc: PSRR at DC, at 0.1 and 10 mA (extracted) | at least 50 dB | 54.46 dB | psrr bench, fast_hot, load 0.1 mA | extracted core, schematic elsewhere | met |
| psrr_100k: PSRR at 100 kHz, at 0.1 and 10 mA (extracted) | at least 20 dB | 28.35 dB | psrr bench, fast_hot, load 0.1 mA | extracted core, schematic elsewhere | met |
| psrr_1m: PSRR at 1 MHz, at 0.1 and 10 mA (stretch) | at least 30 dB | 10.97 dB | psrr bench, slow_cold, load 0.1 mA | extracted core, schematic elsewhere | missed (stretch) |
| undershoot: VOUT undershoot for a 0.1 to 10 mA load step with 1 us edges (extracted) | at most 150 mV | 123 mV | load_step bench, fast_hot_1v8 | extracted core, schematic elsewhere | met |
| overshoot: VOUT overshoot for a 10 to 0.1 mA load step with 1 us edges (extracted) | at most 150 mV | 53.79 mV | load_step bench, fast_hot_1v8 | extracted core, schematic elsewhere | met |
| line_1v8: VOUT at VIN 1.8 V and 10 mA against VOUT at 3.3 V (transistors) | at most 0.5 % | 0.003769 % | line bench, slow_cold | extracted core, schematic elsewhere | met |
| phase_margin: Loop phase margin at 0.1 and 10 mA (transistors) | at least 45 deg | 51.98 deg | loop bench, slow_cold, load 10 mA | extracted core, schematic elsewhere | met |
| phase_margin_mid: Loop phase margin at 1 mA, between the two specified loads (transistors) | at least 45 deg | 46.82 deg | loop bench, slow_cold, load 1 mA | extracted core, schematic elsewhere | met |
| startup_settle: Time from the start of a 10 us VIN ramp until VOUT stays within 1% (transistors) | at most 50 us | 31.41 us | startup bench, slow_cold | extracted core, schematic elsewhere | met |
| startup_peak: Highest VOUT during and after the 10 us VIN ramp (transistors) | at most 1.32 V | 1.201 V | startup bench, fast_hot | extracted core, schematic elsewhere | met |
| bias_startup: Time from the start of a 10 us VIN ramp until the beta-multiplier current stays within 2% (transistors) | at most 20 us | 10.71 us | bias_start bench, slow_cold | extracted core, schematic elsewhere | met |
| iq: Quiescent current with divider and adaptive bias, at 3.3 V and 0.1 mA (transistors) | at most 50 uA | 20.46 uA | iq bench, tt | extracted core, schematic elsewhere | met |
| noise: Output noise from 10 Hz to 100 kHz, estimated from .noise (stretch) | at most 100 uV | 110.8 uV | noise bench, fast_hot_1v8 | extracted core, schematic elsewhere | missed (stretch) |
| regulate_typical: VOUT error from 1.200 V while the clocked sg13g2 logic runs, middle code, typical (transistors) | at most 1.5 % | 1.184 % | run bench, tt | extracted core, schematic elsewhere | met |
| regulate: VOUT error from 1.200 V while the clocked sg13g2 logic runs, middle code (transistors) | at most 1.5 % | 1.316 % | run bench, fast_hot | extracted core, schematic elsewhere | met |
| logic_supplied: Cycles in which the logic block powered from VOUT computed a wrong value (transistors) | at most 0 | 0 | run bench, tt | extracted core, schematic elsewhere | met |
| model_agreement: Trimmed VOUT of the Python model against the transistors at the same corner (model) | at most 3 mV | 0.0292 mV | model bench, slow_cold | model against transistors | met |
| logic_bench: Failures of the self-checking bench of the trim logic against its model | at most 0 | 0 | logic bench, tt | RTL in Icarus | met |
| logic_reset: Outputs of the trim logic that are unknown after reset | at most 0 | 0 | logic bench, tt | RTL in Icarus | met |
| flow_setup: Worst setup slack of the routed trim logic at the slow and fast corners | at least 0 ns | 11.13 ns | flow bench, tt | routed logic (OpenROAD) | met |
| flow_hold: Worst hold slack of the routed trim logic at the slow and fast corners | at least 0 ns | 0.092 ns | flow bench, tt | routed logic (OpenROAD) | met |
| flow_violations: Detailed-routing violations of the trim logic | at most 0 | 0 | flow bench, tt | routed logic (OpenROAD) | met |
| ready_release: VIN at which the ready detector releases the loop on a slow ramp (transistors) | at most 1.75 V | 1.506 V | ready bench, slow_cold | extracted core, schematic elsewhere | met |
| ready_hold: VIN at which the ready detector holds the loop again on a falling ramp, less the VIN at which VOUT has fallen 1% below 1.200 V (transistors) | at least 0 V | 0.002745 V | ready bench, fast_hot | extracted core, schematic elsewhere | met |
| ready_hysteresis: Release VIN less hold VIN of the ready detector on a slow ramp up and down (transistors) | at least 0.02 V | 0.05657 V | ready bench, slow_cold | extracted core, schematic elsewhere | met |
| release_select: Largest excursion of the select word from the trimmed code t = -1 while the trim logic leaves reset and hands over to its stepper, up to the first trim change; 0.3 V keeps every line clear of the level shifters' threshold near VOUT/2 (transistors) | at most 0.3 V | 0.0001947 V | run bench, fast_hot | extracted core, schematic elsewhere | met |
| ladder_step: Largest deviation of a VOUT step between neighbouring codes from 0.39% of 1.2 V, in percent of the step, from the ladder's tap fraction at each of the 32 codes with the select lines at the clamped rail (transistors) | at most 10 % | 0.3577 % | ladder bench, slow_cold | schematic | met |
| reset_view_select: Largest difference between a select line of the routed trim logic and of its reset view, each loading its own level shifters, in the last 30 ns of each of the 32 TRIM codes in reset; 0.1 V is a twelfth of the logic swing (transistors) | at most 0.1 V | 8.645e-07 V | views bench, tt | schematic against RTL | met |
| reset_view_rtl: TRIM codes out of 32 at which a select line of the routed trim logic in reset, at half VOUT, differs from the RTL's in Icarus through d_cosim (transistors against RTL) | at most 0 | 0 | views bench, tt | schematic against RTL | met |
| powerup_vout: Deviation of VOUT from 1.200 V at 1 mA and t = 0 after the configuration's power-up, with the routed trim logic in reset (transistors) | at most 1 % | 0.006583 % | powerup bench, slow_cold | extracted core, schematic elsewhere | met |
| powerup_select: Highest select line after the power-up with TRIM at t = 0 (select word 00000) and the trim logic in reset; 0.3 V keeps every line clear of the level shifters' threshold near VOUT/2 (transistors) | at most 0.3 V | 0 V | powerup bench, slow_cold | extracted core, schematic elsewhere | met |

Values from the signoff run inside .ci/run on a clean clone of revision 2d0ea17, with the drawn core's extracted netlist and the other cells on the schematic with estimated wire loads; the trim logic is its reset view in every bench but the run, views and powerup benches, which simulate its routed netlist. The model and logic rows are as their benches print them.
<!-- end of rows -->

## Area

The drawn core (bias, ready detector, soft-start and error amplifier) takes 19,618 um², about 157 by 125 um (`signoff run signoff/thrim_core.toml`). The rest is not drawn yet. A first estimate from the device areas is about 25,000 um² more: the pass device and its replica about 5,000 um², the ladder with its tree about 3,000 um², the trim cell with its 4 pF rail reservoir, the lockout's 9.2 Mohm divider and the level shifters about 7,000 um², and the routed trim logic 9,500 um² (its die from the flow, mostly the margin of the power ring).

## Curves

Each plot is made by tools/plots.py from the tt deck of the bench named under it, with the extracted core.

| | |
|---|---|
| ![PSRR](plots/psrr.png) | ![Loop gain](plots/loop.png) |
| PSRR against frequency at 0.1 and 10 mA | Loop gain and phase at 0.1, 1 and 10 mA |
| ![Load step](plots/load_step.png) | ![Start-up](plots/startup.png) |
| Load step from 0.1 to 10 mA and its release, 1 us edges | Start-up on a 10 us VIN ramp |
| ![Noise](plots/noise.png) | ![VOUT against VIN](plots/dc.png) |
| Output noise density, estimate from .noise | VOUT against VIN at 0.1, 1 and 10 mA, untrimmed part at t = 0 |

The first five curves were made before the trim logic was wired into the regulator and were not made again. The curve of VOUT against VIN comes from the line bench's deck with VIN held at 3.6 V for 10 us and then falling to 1.2 V in 240 us, slow enough to be quasi-static, at three loads; it ran with the trim logic's first netlist, before its output multiplexers. A DC sweep of VIN from the same deck had written no point after 27 minutes. The lower panel shows VOUT within 0.6 mV of 1.200 V from 3.6 down to 1.8 V, and the upper one the lockout turning the regulator off near 1.37 V, after which VOUT falls as its load discharges the output capacitor.

## Open items

signoff/pending lists what is not met or not built, with its reason. It holds the power-down mode, the stretch rows psrr_1m and noise, the crossing runs that ngspice could not complete, the time that CI takes, a 'tool:' row for the RTL through d_cosim, which cannot serve in the benches that hold the trim logic in reset (its reset view stands in), and the clock-edge stop of the run bench, whose cause is open although the bench completes at every corner.
