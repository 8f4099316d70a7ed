Design review
=============

The plan was reviewed by reading, against the specification and its locked limits, before any
circuit was drawn. A second reading added two cases, and a review of the first cut added F1 to
F10, the slow-ramp runs added F11, wiring the trim logic into the regulator added F12 and F13, and the review of the wired regulator added F12b to F12d and F19. Each finding below gives the failing case, its severity, the fix, and the test or run that
covers it now. Figures come from the ``signoff run signoff/thrim.toml`` inside .ci/run on a clean clone of revision 550d23e, with the extracted core and the
other cells on the schematic, at the four corners, unless a row names another run (d57be25 is the first with the trim logic wired in). In that run
ngspice stopped in the slow_cold runs of line_1v8, phase_margin_mid and the ready rows, and in the run
bench at fast_hot_1v8, so those rows had no value there (signoff/pending, and the note on the
simulator stops in the trim logic); a row that cites them names the last run that measured them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Line and DC PSRR budgeted on loop gain leave about 34 dB and 25 mV at 1.8 V, 10 mA, slow and cold.
     - Serious
     - Amplifier gain and PSRR budgeted as beta*A_ea/(1 - a_g).
     - Rows psrr_dc and line_1v8 at every corner (worst 54.5 dB at fast_hot and 0.1 mA, and 0.0038% at slow_cold). The amplifier's own gain is printed by the loop bench as ea_gain_db: 59.6 dB at slow_cold and 10 mA, just short of the plan's 60 dB target, while the rows that the target serves are met.
   * - R2
     - PSRR at 100 kHz and 0.1 mA at 14 to 19 dB without a gate-to-VIN capacitor.
     - Serious
     - Not taken: the 5 pF gate-to-VIN capacitor raised the undershoot to 198 mV. Without it PSRR at 100 kHz is 28.3 dB or more at every corner and load.
     - Row psrr_100k at every corner on the extracted core (worst 28.3 dB at fast_hot and 0.1 mA).
   * - R3
     - One series injection at the gate reads about 39 dB where the loop gain is 0 dB.
     - Serious
     - Tian's two injections at the gate, ahead of the pass and sense gates.
     - benches/loop.sp with tests/test_loopgain.py, which checks the reading on a loaded two-pole loop known by hand (a single injection misreads it by more than 20 degrees).
   * - R4
     - Separate adaptive devices shift the offset by 3 to 4 mV sigma between loads.
     - Serious
     - The sense current joins the static current in one bias diode, and every branch mirrors it.
     - Row vout_trimmed with 10 mismatch seeds, swept over 0.1, 1 and 10 mA (0.46% worst in the previous revision's run; in the clean-clone run of 550d23e three fast_hot trims stopped in their power-up, and with the trim bench's second power-up `signoff sim` gave all 30 fast_hot trims, 0.29% worst).
   * - R5
     - A gate slewing evenly over the 1 us edge leaves 1.5 to 2 nC missing.
     - Serious
     - Cascode compensation moves the gate with VOUT (Cc of 9.5 pF, about 2.5 times the gate's capacitance at 0.1 mA); the probe of F2 shows Cc carrying nearly all of the gate's charge in the dip.
     - Rows undershoot and overshoot at every corner on the extracted core (worst 122.7 and 53.6 mV at fast_hot_1v8).
   * - R6
     - Gates see 3.6 V at the top of the VIN range.
     - Serious
     - VIN-domain logic on RAIL (clamped near 2.7 V), EN through a limiter, PUB held within three PMOS diodes of VIN, NMOS L of 0.6 um or more.
     - make stress at ff 105 C, 3.6 V: 3.18 V at most across any oxide but the disabled pass device's, since a weak pull-down on the bias's PMOS gate line keeps it a threshold below VIN while disabled.
   * - R7
     - A 1 ms VIN ramp leaves FB floating at sf and -40 C.
     - Serious
     - Ready detector with replicas of the input pair and a tree switch; it holds the gate at VIN and the soft-start at ground until both conduct. An undervoltage lockout in thrim_trim (VIN divided by rhigh against VREF) disables the core below about 1.37 V and releases it above about 1.46 V, so the loop is held before it loses its headroom (note on the ready hold).
     - The 1 ms ramps of make crossings at slow_cold, sf -40 C (1.8 and 3.6 V), fast_hot and tt (doc/crossings.md): VOUT at most 1.201 V, and at most 1.209 V on the dips to 1.0 and 1.4 V. Start-up rows with the 10 us ramp, and the own rows ready_release, ready_hold and ready_hysteresis at the four corners.
   * - R8
     - The model choosing its own code lands one step off at one corner in three.
     - Serious
     - The model is evaluated at the code that the procedure chose on the transistors.
     - The model bench and its row model_agreement: 0.024 to 0.029 mV at the four corners, in runs of
       ``signoff sim signoff/thrim.toml model`` one corner at a time. At tt with VREF 0.618 V the model alone
       chose t = -8 where the transistors chose -7, and at -7 the two agreed within 0.026 mV.
   * - R9
     - A binary tree passes distant taps while its select lines skew.
     - Serious
     - Gray select word, tree wired in Gray order, all zeros at the middle tap.
     - The run bench powers the part up at t = -1, releases RST_N there and has thrim_ctl walk the code to +1 and back to 0 with the logic load running, and holds VOUT to the applied code's target after 1.2 us of latency and settling: 1.18% at tt, 0.66% at slow_cold and 1.31% at fast_hot in the clean-clone run of d57be25, where the run at fast_hot_1v8 stopped in ngspice (pending); tests of the Gray helpers in tests/test_trim.py; row ladder_step for the tree's order.
   * - R10
     - Flip-flops in the trim path cost CI about two hours of transients.
     - Serious
     - While RST_N is low the select follows TRIM, so trim runs stay operating points.
     - thrim_ctl is in the regulator, and every bench but the run bench holds RST_N and CLK low through 1 kohm, so the trim and model benches solve operating points with the logic's transistors in the matrix (rows vout_trimmed and model_agreement); its Icarus testbench (logic_bench) checks the select against TRIM through reset and after release.
   * - R11
     - Input-pair headroom checked at fb = 0.6 V and static current only.
     - Minor
     - Input pair at I_d/4 each, in weak inversion at 0.1 mA and moderate inversion at 10 mA (gm/ID 6 to 8), tail sized for its 10 mA current; the tail keeps 66 mV above its Vdsat at 1.8 V, 10 mA, slow_cold.
     - Row line_1v8 at slow_cold (1.8 V, 10 mA), the trim sweep at 1.8 V, and ``make headroom`` (Vds - Vdsat of the amplifier's devices, schematic, four corners and three loads).
   * - R12
     - Error budget over its own target and without a mismatch term.
     - Minor
     - Budget with quantisation, line, load, temperature and mismatch.
     - Row vout_trimmed with its seeds.
   * - S1
     - Releasing RST_N returns the applied code to the middle and moves VOUT by 3%.
     - Serious
     - thrim_ctl keeps the select on TRIM until its synchroniser and applied code both hold TRIM.
     - Row logic_bench: the testbench releases RST_N at nonzero codes, -16 and +15 among them, with 0 failures, and the planted fault ctl_no_tracking (handover without waiting) is caught. On the transistors of the whole regulator the run bench releases RST_N at t = -1, and the own row release_select holds every select line within 0.3 V of its level through the release and the handover (see F13).
   * - S2
     - Rows that the specification binds on the extracted layout pass on the schematic.
     - Serious
     - thrim_core is drawn (layout/thrim_core.py) with its own analog configuration, and thrim.toml simulates the extracted core in every bench.
     - signoff/thrim_core.toml (DRC, LVS, core_bias_startup) and rows psrr_dc, psrr_100k, undershoot and overshoot on the extracted core at the four corners.
   * - F1
     - The load-step bench stepped a conductance and gave back about 11% of the load in the dip.
     - Serious
     - The bench draws the stepped current exactly while VOUT is above 1 V.
     - Rows undershoot and overshoot (figures under R5).
   * - F2
     - The undershoot missed at fast_hot_1v8 (157.5 mV) and had 6 mV left at fast_hot, on the schematic.
     - Serious
     - Cc 7 to 9.5 pF, NMOS cascodes four times wider, input pair at W/L 25 (note on the load-step margin, five recorded attempts). 122 mV on the schematic against the 120 mV target, 2 mV over it.
     - Row undershoot on the extracted core: 122.7 mV at fast_hot_1v8, 115.7 mV at fast_hot; rows phase_margin and phase_margin_mid (worst 46.8 deg at slow_cold and 1 mA, extracted, against the plan's 52 deg target).
   * - F3
     - The folding sinks sat at the triode edge at slow_cold (0.062 V against 0.094 V at 0.1 mA).
     - Serious
     - 1.6 uA of static current into the NMOS cascode bias diode, 0.1 uA out of the PMOS one, and a wider PMOS diode.
     - ``make headroom`` on the schematic: the sinks keep 0.12 V or more above Vdsat at 0.1 to 10 mA, and no amplifier device has less than 30 mV at the four corners (note on the amplifier headroom).
   * - F4
     - The phase margin falls about 2.4 deg per pF on fbo.
     - Serious
     - Cc's bottom plates on VOUT and top plates on fbo, dropped into the channel over the input pair; fbo carries 121 fF of wiring in the extraction.
     - Row phase_margin_mid on the extracted core: 46.8 deg at slow_cold and 1 mA against 47.8 deg on the schematic before the replica's cascode.
   * - F5
     - The run bench judged from 0.35 us, gave each trim step 300 ns, and stopped at the first step at ff, 105 C, 1.8 V.
     - Serious
     - Judged from the first clock edge against the applied code's target, 0.8 us of settling after each step, power-up inside the transient.
     - Rows regulate_typical, regulate and logic_supplied at the four corners (figures under R9).
   * - F6
     - 1 ms VIN ramps stop with a time step too small; R7 is unproven.
     - Serious
     - The 1 us step that the ramp allowed ran into the flips of the rail start-up, the level shifters and the ready latch, and from there Newton ended with every node at NaN at any smaller step. The slow-ramp bench now takes at most 10 ns a step (note on slow VIN ramps). Which device model gives the NaN was not found.
     - make crossings: the 1 ms ramps complete at five corners (doc/crossings.md).
   * - F11
     - On the 1 ms ramp at fast_hot VOUT followed VIN to 2.11 V. Released at 1.14 V, the loop ran in dropout with the gate at the bottom; the sense replica, in saturation while the pass device was in triode, reported many times the load current, and the adaptive sinks outran the tail, which had no headroom left. The loop stayed latched up to VIN 2.1 V, and a dip of VIN from 3.6 to 1.4 V at 10 mA left VOUT at 1.80 V on the way back (fast_hot and tt).
     - Serious
     - The replica's drain is held near VOUT by a cascode whose gate sits one Vsg below VOUT, so the replica sees the pass device's Vds and reports its real current in dropout. The lockout also keeps the loop off below about 1.37 V.
     - make crossings: the dip to 1.4 V at 10 mA and the 1 ms ramps at five corners (doc/crossings.md); the sign-off rows at the four corners with the changed replica.
   * - F7
     - The operating point fails away from the three corners with the unramped transient op.
     - Serious
     - Ramped transient op in the configuration and a 1e12 ohm shunt on every node, which the extracted core needed at slow_cold (note on the operating point); the trim bench tries Newton first, the run bench powers up inside its transient. The PSRR, loop and line benches power up with 10 ns steps, since with 100 ns their operating points ended in NaN at slow_cold (PSRR at 0.1 mA, loop at 1 mA) and at ss -40 C, 1.8 V.
     - The whole sign-off run at the four corners; make crossings at twelve crossings (doc/crossings.md).
   * - F9
     - The start-up bench judged settling against its own final value.
     - Minor
     - Settled means within 1% of the final value and of 1.200 V.
     - Row startup_settle (31.4 us at slow_cold, extracted core, clean-clone run of 550d23e).
   * - F8
     - Comments and notes disagreed with the simulation (amplifier Vsg and currents, cascode current ratio, R11).
     - Minor
     - thrim_ea's comments rewritten from operating points of the present circuit; the note on loop stability and row R11 mended.
     - Read against ``make headroom`` and the operating-point tables of the note on the amplifier headroom.
   * - F10
     - The 10 to 0.1 mA release rings (+28 then -27 mV at about 1 MHz).
     - Minor
     - Explained in the note on the release ringing: the amplifier still runs at its 10 mA bias when the edge ends, and the filtered sense line decays over about 1 us.
     - Row overshoot (53.6 mV at fast_hot_1v8, extracted core, clean-clone run of 550d23e), and the load-step curve of the datasheet.
   * - F12
     - With thrim_ctl's 1442 transistors in the regulator, every Newton iteration cost 5.2 times as much (9.3 against 1.78 ms of ngspice's load time), so the unchanged benches would have taken the sign-off from about 160 to over 800 CPU-minutes. Power-ups with 100 and 20 ns steps also ended in NaN once the logic was in.
     - Serious
     - One 60 us power-up with 10 ns steps for every deck, KLU where ngspice allows it and shorter transients (note on the operating point); the trim bench continues the soft-start in 250 ns steps from the state after the ramp, takes 4 us code steps and leaves the untrimmed walk out of sign-off (note on the trim bench); the stress bench runs a shorter EN timeline.
     - The run time of .ci/run in the README; the rows of every bench at the four corners.
   * - F13
     - At the handover from TRIM to the stepper, the synthesised logic, which had merged the tracking multiplexer into the Gray gates, glitched G2 and G1 to 0.9 and 1.0 V (thrim_ctl alone, ff, 105 C), and the run bench read 1.23 V on the select word at fast_hot. A glitch that reaches the tree passes a distant tap to the amplifier.
     - Serious
     - Each select line leaves thrim_ctl through a kit multiplexer (sg13g2_mux2_1) instantiated in the RTL, which holds its output while both inputs are equal.
     - Own row release_select on the run bench at the four corners: 0.15 mV at fast_hot in a single run after the fix.
   * - F12b
     - With the routed trim logic in every bench, ngspice stopped with a time step too small in the slow_cold power-ups of the line, loop (1 mA), noise and ready benches, naming an inner node of one sg13g2_xor2_1, and in the run bench at fast_hot_1v8 at 36.7 us, the clock edge at which trim_sync first loads TRIM (clean-clone run of d57be25). Nine rows had no value at one corner, and the Cc fault could not be counted.
     - Serious
     - The stop in the power-up falls where the logic resolves as VOUT passes about 0.55 V, and it needs capacitance on the cells' stacked-device inner nodes, which the kit's cell SPICE leaves out. The generated netlist now carries each kit cell's drawn inner-node capacitance (Magic on the kit's GDS) and every routed net's capacitance from the flow's SPEF (note on the logic-node stops). The benches that hold the logic in reset use its reset view (F12d).
     - Rows line_1v8, phase_margin_mid, noise and the ready rows at slow_cold, and regulate, logic_supplied and release_select at fast_hot_1v8, in the clean-clone run of revision 2d0ea17; own rows powerup_vout and powerup_select (the power-up at slow_cold with the routed logic); the Cc fault counted in the same run.
   * - F12c
     - The clock edge at which trim_sync first loads TRIM still stopped ngspice at tt ("cause unrecorded", the step cut to 2.5e-20 s on the edge's breakpoint) with a 5 MHz clock and with XSPICE's trtol raised to 7, with the drawn capacitance in place.
     - Minor
     - Cause not found. The run bench stays at 10 MHz with a trtol of 1, where it completes at the four corners; any change to its clock, its step control or the logic's netlist is run again at the four corners.
     - The run bench at the four corners in the clean-clone run of revision 2d0ea17; pending row clock_edge_stop.
   * - F12d
     - .ci/run took 95 minutes on 8 cores for d57be25 against the 30 that the specification aims at. In every bench but the run bench the 1442 transistors of the routed logic only put the Gray code of TRIM on the select lines, and the trim bench's 90 runs and the loop bench's 12 paid for them at every Newton iteration.
     - Serious
     - A reset view of the logic (the routed cells that act while RST_N is low, 20 cells and 6 ties, generated by flow/reset_view.py) in every bench that holds it in reset; the RTL through d_cosim cannot serve there (pending row ctl_mixed_view). The tests, own checks and the core's sign-off run beside the regulator's sign-off. Further attempts, and why they were dropped, are in the note on CI time.
     - Own rows reset_view_select and reset_view_rtl (the views bench: routed netlist, reset view and RTL on all 32 codes at tt); the time of the clean-clone run of revision 2d0ea17 in the note on CI time, and pending row ci_time while it is above 30 minutes.
   * - F14
     - The select lines kick fb when the trim moves: regulate reads 1.18% at tt and 1.31% at fast_hot while the static error after trim is at most 0.47%. With the lines saved, fb drops 8.6 mV 80 ns after G0 falls and VOUT rises to 1.2181 V.
     - Serious
     - Not mended yet.
     - No run yet beyond the run bench's error_pct (1.184% at tt, 1.316% at fast_hot in the clean-clone run of revision 2d0ea17).
   * - F15
     - Output noise regressed to 110.8 uVrms at fast_hot_1v8 against the stretch row's 100 (82.6 before the input pair went from W/L 100 to 25).
     - Serious (stretch row)
     - Not mended yet; the contributions by device are not broken down.
     - Stretch row noise at the four corners (pending row noise).
   * - F16
     - Little phase-margin reserve for the drawn pass device and wiring: 46.8 deg at 1 mA and slow_cold.
     - Serious
     - Not mended yet; the loop bench has not been run with 20% more capacitance on fbo and the gate.
     - Rows phase_margin and phase_margin_mid at the four corners only (46.82 deg at slow_cold and 1 mA in the clean-clone run of revision 2d0ea17).
   * - F17
     - One trim sequence typed in two benches, and a block shared by the loop bench and the flow script.
     - Minor
     - Not mended yet.
     - None yet.
   * - F18
     - Netlists and README carry the history of runs beside device sizes.
     - Minor
     - Not mended yet; the README's results now come from one generated table.
     - None yet.
   * - F19
     - ``make run``, the README's main job, failed at once on a fresh clone because it did not build the layout that it simulates, and the README said neither how long it runs nor what it prints. The README deferred its table of results to the datasheet, whose "Where" column printed sign-off coordinates.
     - Minor
     - ``make run`` depends on ``make layout``. tools/datasheet.py writes one table of every row into the README and the datasheet, with the worst figure, where it was found as bench, corner and load, what it was simulated on, and whether it is met. The README gives the main job's time and its last lines.
     - ``make run`` on a fresh clone with an empty HOME built the layout and started the run bench, which a 60 s time-out then ended; the run bench at tt in the clean-clone run of revision 2d0ea17.
