# Trim logic (thrim_ctl)

thrim_ctl sits between the TRIM pins and the level shifters of thrim_trim, where the first cut had thrim_code, four XOR gates and a buffer. It is synthesised from rtl/thrim_ctl.sv into 155 sg13g2 cells (21 of them flip-flops) and runs from VOUT. Its job is to make a trim change reach the ladder one select line at a time, even when the microcontroller writes a new TRIM word many steps away from the old one.

TRIM is asynchronous to CLK, so each bit passes two flip-flops first (trim_meta, trim_sync). The applied code then moves one step per CLK period towards the synchronised word, in signed order, so a move from +15 to -16 walks down through every code and never wraps. The applied code is kept in Gray form in its own register (select), and every step changes one flip-flop. G is taken from select through the output multiplexer alone, so in normal operation one CLK period moves exactly one select line, and a TRIM edge that arrives while the stepper runs cannot disturb G. The Gray code is the one of the first cut's thrim_code and of gray_select in thrim/trim.py: the code of t's five-bit two's complement pattern, all zeros at t = 0.

| Port | Direction | Function |
|---|---|---|
| VOUT, VSS | supply | 1.2 V core supply from the regulator, and ground |
| CLK | input | Trim clock, 1 MHz nominal, timed at 50 MHz |
| RST_N | input | Asynchronous reset, active low, released synchronously inside |
| TRIM[4:0] | input | Trim step t in two's complement, -16 to +15, asynchronous to CLK |
| G[4:0] | output | Gray select word to thrim_trim |

| Register | Bits | Function |
|---|---|---|
| reset_sync | 2 | Reset synchroniser, cleared by RST_N |
| trim_meta, trim_sync | 5 + 5 | TRIM synchroniser |
| select | 5 | Applied code in Gray form |
| filled | 3 | Marks when trim_sync, and then select, hold a real sample of TRIM |
| tracking | 1 | G follows TRIM directly while set |

## Reset and tracking

While RST_N is low, tracking is set and G is the Gray code of TRIM straight through the gates, with no clock needed. This keeps the trim and model benches, which hold reset, on operating points (design review R10). After RST_N rises, G stays on TRIM until the synchroniser and the applied code both hold it, and only then does the stepper take over. In the tracking phase select loads the synchronised word every period, and the handover comes at the first edge where filled is full and select already equals the synchronised word, that is, when two successive synchronised samples agree and select holds them.

For example, a part trimmed to +7 releases RST_N between two clock edges. The first two rising edges release the internal reset, the third samples TRIM, the fourth moves it to trim_sync, the fifth loads select with +7, and at the sixth the stepper takes over with select already at +7. G reads +7 the whole time. Without the filled chain the stepper would take over at the third edge with its reset value, the middle code, and walk G from 0 back up to +7 after every reset. That is the planted fault tests/faults/ctl_no_tracking.patch.

Note that TRIM should be steady for a few clock periods around the release. If it moves within the last two periods before the handover, G first returns to the older synchronised word, then steps to the new one.

## Testbench

benches/logic.py compiles and runs two Icarus Verilog testbenches (iverilog -g2012) and prints `failures` and `unknown_outputs`. It exits non-zero, and prints no figure, when iverilog or vvp is missing, a compile fails, a run stops or times out, or a figure line is missing, repeated or unreadable.

benches/thrim_ctl_tb.sv runs the RTL beside a reference model (benches/thrim_ctl_model.sv) that keeps the applied code as a signed integer. It compares G with the model at every falling CLK edge and 0.1 ns after every TRIM or RST_N change, checks that G moves at most one line per period while stepping, and checks that G holds the released code for twelve periods after each release. Clock edges fall on whole nanoseconds and inputs change 0.2 to 0.8 ns past one, so no change meets an edge. The cases are:

- reset held with TRIM swept over all 32 codes, first with the clock running, then stopped
- releases at +7, -16, +15, -1, +1, -8, +11, 0 and -5
- one step up and down, and moves of many steps across both ends of the range (-16 to +15 and back)
- TRIM changes while a move is under way, and before the stepper has taken over
- reset asserted in the middle of a move, with TRIM changing during the reset
- single TRIM bits made unknown between edges during a move, where G must stay known
- 2000 random events from seed 20240611: new codes, steps of one, and reset pulses, with gaps from under a period to 50 periods

The bench ends with a fatal error, not with a count, if it saw fewer than 20 handovers, 200 one-line moves or 1000 checks. benches/thrim_ctl_reset_tb.sv powers up two copies with every input unknown, one of them clocked and one with its clock still unknown. It asserts RST_N, drives TRIM, and counts unknown G bits with no clock edge, after five clocked periods in reset, and every period for 60 periods after release and a trim change.

| Run | failures | unknown_outputs |
|---|---|---|
| `python3 benches/logic.py` (RTL) | 0 | 0 |
| `make logic-netlist` (routed netlist with the kit's Verilog cell models, zero delay) | 0 | 0 |
| RTL with tests/faults/ctl_no_tracking.patch | 3160 | 0 |
| RTL with tests/cases/ctl_unsigned_step.patch | 4409 | 0 |
| RTL with tests/cases/ctl_sync_reset.patch | 255 | 5 |

The main testbench makes 20098 checks over 341 releases. The unknown-TRIM case means something on the routed netlist, where TRIM reaches G only through gates, and the cell models pass an unknown on unless another input blocks it. tests/test_logic.py runs the bench, the three patched copies, and the failing cases (no iverilog, a compile error, garbled or crashed runs).

## Flow

flow/run.py runs the stock ORFS flow for ihp-sg13g2 from $FLOW_HOME into build/flow with flow/config.mk and flow/constraint.sdc, then times the routed design with OpenSTA in OpenROAD, once with the slow Liberty (1.08 V, 125 C) and once with the fast one (1.32 V, -40 C). Each timing run loads one corner, reads the flow's OpenRCX parasitics and applies a 5% early and late derate to cells and nets. It prints the worst setup and hold slack of the two corners and the violations of detailed routing, which it takes from the router's report and checks against the router's last count.

The clock is 20 ns with 0.1 ns of uncertainty. TRIM and G get 4 ns of input and output delay, which bound the TRIM to G path through the Gray gates that is used while tracking. The crossing from TRIM into trim_meta is a false path, and so is RST_N, which only clears the reset synchroniser. The release from reset_sync is timed (recovery and removal). The flow repairs at both corners with a hold margin of 0.1 ns, builds the clock tree with clusters of 8 and a buffer distance of 100 um because of the Liberty fanout limit of 8, and routes on tracks of 0.48 by 0.42 um with a layer adjustment of 0.3. One thread is used, since more only made the placer spin on a block this small.

| Result of `python3 flow/run.py` (routed, OpenRCX parasitics) | Value |
|---|---|
| Setup slack, slow / fast | 11.135 / 11.587 ns |
| Hold slack, slow / fast | 0.360 / 0.092 ns |
| Detailed-routing violations | 0 |
| Die, with the stock TopMetal power ring | 97.4 by 97.4 um (0.0095 mm²) |
| Core, cell area and utilisation | 3745 um², 2449 um², 65% |
| Run time on this machine, alone or under `signoff sim signoff/thrim.toml flow` | 67 to 75 s |

The worst setup path is TRIM to G through the Gray gates. The worst hold path is filled[2] to tracking at the fast corner, and the hold figure includes the 0.1 ns uncertainty. Most of the die is the margin of 17.5 um that the platform's power ring needs on each side.

## SPICE netlist

flow/spice_netlist.py (`make ctl-netlist`) turns the flow's final netlist (6_final.v, which leaves out the fillers) into spice/thrim_ctl.spice. Every cell is a kit subcircuit with its pins in the order of the kit's sg13g2_stdcell.spice and VDD on VOUT, the two tie-high cells included. Open outputs get nodes of their own, and the script stops on a cell that the kit lacks, an unconnected input, a constant or an assignment.

tests/test_ctl_netlist.py simulates the netlist at tt in ngspice (tests/cases/thrim_ctl_step.sp, 10 ns clock, about two minutes) and the RTL in Icarus with the same stimulus (tests/cases/thrim_ctl_step_tb.sv). Reset is released at TRIM = +7 and TRIM moves to +8 later. G is sampled half a nanosecond before each of 18 rising edges and must be at a clean level, equal to the RTL's, on +7 up to the step and on +8 after it.

## In the regulator

spice/thrim.spice places thrim_ctl between the TRIM pins and thrim_trim, supplied from VOUT, and CLK and RST_N are ports of the macro. Every bench but the run bench ties CLK and RST_N low through 1 kohm, so the select word is the Gray code of TRIM through gates and every analysis stays an operating point. Those benches simulate thrim_ctl_reset, the cells of the routed netlist that act in reset, in place of the whole logic (note on the reset view). The run bench clocks the logic at 10 MHz, releases RST_N at t = -1 and has the logic walk the code to +1 and back to 0 (note on the run bench).

The first netlist glitched at the handover. Synthesis had merged the tracking multiplexer into the Gray gates, with tracking reaching the two terms of an AOI through an inverter on one side and a buffer on the other. In a run of the netlist alone (ff, 105 C, 10 MHz clock, release at TRIM = -1) G2 and G1 rose to 0.89 and 1.03 V for under a nanosecond at the seventh clock edge, and the run bench read 1.23 V on the select word at fast_hot. A glitch that reaches the level shifters can switch the tree through a distant tap. The RTL now instantiates the kit's sg13g2_mux2_1 on each line, with select on A0, the Gray code of TRIM on A1 and tracking on S. The cell's pull-up and pull-down paths both hold the output while its two data inputs are equal, whichever way S goes, so the handover cannot glitch. The same run of the netlist alone, with the sign-off's tolerances, then kept every line within 1 mV of its level (with ngspice's default abstol of 1 pA it stopped at that edge with a time step too small), and the logic bench and the reset test compile the RTL with the kit's Verilog cell models. The multiplexers and the Gray gates that they keep separate add 17 cells (155 in all).
