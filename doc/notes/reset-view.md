# Reset view of the trim logic

Every bench but the run bench holds thrim_ctl in reset with its clock stopped (RST_N and CLK low through 1 kohm). There the logic only puts the Gray code of TRIM on G4..G0, through its five output multiplexers with tracking set. Yet the routed netlist's 155 cells and 1442 PSP transistors made each Newton iteration cost about five times as much. These benches now simulate thrim_ctl_reset instead, the cells of the routed netlist that act while RST_N is low, and only the run bench keeps the whole logic.

## The view

flow/reset_view.py (`make reset-view`) reads spice/thrim_ctl.spice and writes spice/thrim_ctl_reset.spice, with exactly the ports of thrim_ctl. It walks back from G4..G0 through combinational cells and keeps every cell it meets. A flip-flop output it meets becomes a kit tie cell at the flop's reset level. That level comes from the kit's Liberty file (the ff or latch group's clear, and whether the pin's function is IQ or IQN). The script stops on a flop without a plain active-low clear, on a flop whose reset pin does not trace back to RST_N, on RST_N or CLK reaching G through logic, and on a net without a driver. A reset pin counts as held by RST_N when it is RST_N through buffers, or the output of a flop with a held reset and reset level 0, which covers the internal reset synchroniser. Wire loads (cparasitic) on kept nets are kept, so the view follows the routed netlist once it carries extracted wire capacitance. The routed netlist now also carries copies of the kit's cells with their drawn inner-node capacitance (drawn_CELL), and the view copies the ones that its kept cells use. CLK and RST_N stay ports with nothing inside on them.

For the present netlist the view holds 20 cells and 6 ties:

| Cells | Count | Role in reset |
|---|---|---|
| sg13g2_buf_1 input buffers | 5 | TRIM4..TRIM0 |
| sg13g2_xor2_1 | 4 | Gray code of TRIM |
| sg13g2_mux2_1 | 5 | Output multiplexers, S = tracking |
| sg13g2_buf_1 output buffers | 5 | G4..G0 |
| sg13g2_inv_1 | 1 | tracking from the inverted tracking flop |
| sg13g2_tielo | 6 | select_4..select_0 and the tracking flop, at their reset level |

The tracking register is a reset-to-1 flop built from an sg13g2_dfrbpq_1 and an inverter, so its tie is low and the inverter stays.

## Structure

spice/thrim.spice now instantiates the trim logic in the macro's top level, beside thrim_blocks, which takes G4..G0 as ports and keeps their wire loads. The rig (benches/rig.spice) places thrim_ctl_reset and thrim_blocks itself, so the inner names that the decks and the .nodeset hints use (xrig.xdut.xcore..., xrig.xdut.fb) are unchanged. The trim and model benches and the stress check instantiate thrim_held (benches/thrim_held.spice), the macro's top level with the same ports and the reset view inside. The model bench's loop deck places thrim_ctl_reset beside its thrim_loop. The run bench keeps thrim with the routed netlist, since it clocks the logic, and probes the select lines as v(xdut.g4) and so on.

thrim_ctl_reset is a [[cell]] of signoff/thrim.toml, and the trim and model benches list it instead of thrim_ctl. Sign-off then supplies its kit cells, sg13g2_tielo among them, which thrim_ctl does not use, in each deck's cells.spice and in $SIGNOFF_NETLIST.

## Why not the RTL through d_cosim

The first plan was the RTL in Icarus inside ngspice (d_cosim, simulation="ivlng"). ngspice-45's d_cosim fails these benches in two ways, both reproduced under `signoff sim` with an uncommitted configuration that includes the limits file and one deck each (RTL image of make cosim, TRIM = 11001, whose Gray code is 10101):

- At an operating point the co-simulator is never run, and its outputs stay at the zero written at start. An `op` gave G = 00000, while a transient alone gave 10101.
- Icarus's libvvp runs once per process. The transient after that `op` printed "This VVP simulation has already run and can not be reused" and "mismatched XSPICE/co-simulator input counts: 7/0", and G stayed 00000. Sign-off voids such a run as an ngspice error.

The psrr, loop and noise benches rely on operating points, the loop bench runs two analyses, and the trim and model benches run dozens in one session at nonzero codes. Within a single transient, d_cosim does work, so the views bench below uses it as a reference.

## Views bench

benches/views.sp steps TRIM through all 32 codes, one every 100 ns, from drivers of 1 kohm with 1 ns edges, with RST_N and CLK held low. The routed netlist and the reset view each drive their own thrim_trim, and the RTL runs in the same transient through d_cosim (image build/cosim/thrim_ctl.vvp, built by `make cosim` from rtl/thrim_ctl.sv with a timescale file first). In the last 30 ns of every code it measures the largest difference between corresponding select lines of the two transistor views (row reset_view_select, at most 0.1 V) and counts the codes where a routed select line, at half VOUT, differs from the RTL's (row reset_view_rtl, 0). Both rows run at tt only.

The bench sets its own short power-up (4 us), since only the shifters' rails need one, and `.option xtrtol=7`, since ngspice otherwise drops trtol to 1 for the whole circuit as soon as XSPICE devices are present. Its power-up takes steps of 1 ns. Once the routed netlist carried its cells' drawn inner-node capacitance (note on the logic-node stops), 10 ns steps failed at the first time point of the power-up, and so did a 2 us ramp, the configuration's 60 us power-up, no ramp, and Newton with gmin and source stepping first; 1 ns steps passed (plain `ngspice -b` runs of the deck at tt). With them the whole deck gave 0.86 uV between the two transistor views and no code that differs from the RTL, in one plain run of the deck that the sign-off had written at tt.

In `signoff sim signoff/thrim.toml views --corner tt -j 1` (core not involved, logic and shifters on the schematic) the two transistor views differed by at most 0.63 uV on any select line in any window, and the routed netlist matched the RTL at all 32 codes. The run took 485 CPU seconds, most of it the routed netlist in 1600 time points of at most 2 ns.

## Before and after

Each bench ran once at tt with `signoff sim signoff/thrim.toml BENCH --corner tt -j 1` (trim with `--samples 2 --at vref=0.6`, psrr with `--at iload=1e-4`, loop with `--at iload=1e-3`), before on the revision ahead of the reset view (6a10f5f) and after on the reset view (b7ccc0d), with the core extracted and the other cells on the schematic. CPU is the user time of the whole `signoff sim` process tree from /usr/bin/time. The machine was shared with other runs, so the times are only a guide, and three runs before hit the bench's time limit.

| Bench, corner | Figures before | Figures after | CPU before | CPU after |
|---|---|---|---|---|
| psrr, tt, 0.1 mA | 65.777, 28.544, 13.211 dB (DC, 100 kHz, 1 MHz) | 65.776, 28.544, 13.206 dB | 292 s | 83 s |
| model, tt | vout_diff 0.0265 mV, model_error 0.0548%, code 0 | 0.0266 mV, 0.0549%, code 0 | 477 s | 122 s |
| trim, tt, VREF 0.6 V, samples 1 and 2 | untrimmed 1.20373 and 1.19915 V, codes -1 and 0, error 0.1111 and 0.1041% | untrimmed 1.19704 and 1.18830 V, codes +1 and +3, error 0.2066 and 0.3091% | 482 s | 129 s |
| line, tt | deviation 0.00315% | not run | 338 s |  |
| loop, tt, 1 mA | 49.49 deg, 3.804 MHz | 49.48 deg, 3.807 MHz | 556 s | 239 s |
| noise, tt | 93.833 uVrms | not run | 311 s |  |
| startup, tt | 17.389 us, 1.2002 V peak | not run | 252 s |  |
| iq, tt | 20.483 uA | not run | 162 s |  |
| load_step, tt | no value, stopped at the 5 minute limit | not run | over 305 s |  |
| ready, tt | no value, stopped at the 5 minute limit | not run | over 303 s |  |
| model, slow_cold | no value, stopped at the 12 minute limit | vout_diff 0.0292 mV, model_error 0.0435%, code 0 | over 723 s | 165 s |
| trim, slow_cold, VREF 0.6 V, samples 1 and 2 | sample 1: untrimmed 1.19909 V, code 0, error 0.1100%; sample 2 not finished | not run |  |  |
| core_start (signoff/thrim_core.toml), tt | 10.0 us (README) | 10.03 us | | 164 s |
| make stress | 3.013 V gs, 3.163 V gd, no failure (note on the disabled stress) | 3.013 V, 3.163 V, no failure | 4.6 min (same note) | 119 s |

The benches without mismatch agree to their printed resolution, apart from the last digits of psrr at 1 MHz (0.005 dB), of the model's agreement (0.0001 mV) and of the loop at 1 mA (0.01 deg, 3 kHz). The reset view leaves out the capacitance of the other 135 cells on VOUT, which is a likely cause of the loop's move. The rows marked not run were still queued when the runs had to stop, so their after figures are open. The trim bench's samples moved by millivolts because they are other draws. The kit's sg13_lv devices are simulated with mismatch too (mos_tt_mismatch), so each of the 1442 transistors of the routed logic took numbers from the seeded sequence, and without them the analog devices receive different ones. The same seed therefore gives a different part, and vout_trimmed will show other values over its 90 runs, which says nothing about the view.
