Design review
=============

The plan was reviewed by reading, against the specification and its locked limits, before any
circuit was drawn. A second reading added two cases. Each finding below gives the failing case,
its severity, the fix, and the test or run that covers it now. Figures come from
``signoff run signoff/thrim.toml`` on the schematic unless a row says otherwise.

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
     - Rows psrr_dc and line_1v8 at every corner (worst 51.7 dB at fast_hot and 0.1 mA, and 0.011% at slow_cold). The amplifier's own gain is printed by the loop bench as ea_gain_db: 44 to 62 dB, and 54 dB at slow_cold and 10 mA, short of the plan's 60 dB target, while the rows that the target serves are met.
   * - R2
     - PSRR at 100 kHz and 0.1 mA at 14 to 19 dB without a gate-to-VIN capacitor.
     - Serious
     - Not taken: the 5 pF gate-to-VIN capacitor raised the undershoot to 198 mV. Without it PSRR at 100 kHz is 29.9 dB at tt, 31.6 dB at slow_cold and 30.0 dB at fast_hot.
     - Row psrr_100k at every corner. Binding on the extracted core, which is not drawn yet (pending).
   * - R3
     - One series injection at the gate reads about 39 dB where the loop gain is 0 dB.
     - Serious
     - Tian's two injections at the gate, ahead of the pass and sense gates.
     - benches/loop.sp with tests/test_loopgain.py, which checks the reading on a loaded two-pole loop known by hand (a single injection misreads it by more than 20 degrees).
   * - R4
     - Separate adaptive devices shift the offset by 3 to 4 mV sigma between loads.
     - Serious
     - The sense current joins the static current in one bias diode, and every branch mirrors it.
     - Row vout_trimmed with 10 mismatch seeds, swept over 0.1, 1 and 10 mA (worst 0.64% at slow_cold).
   * - R5
     - A gate slewing evenly over the 1 us edge leaves 1.5 to 2 nC missing.
     - Serious
     - Cascode compensation moves the gate with VOUT (Cc about twice the gate's capacitance at 0.1 mA), the adaptive tail follows within the edge.
     - Rows undershoot and overshoot at every corner (worst 134 and 37 mV at fast_hot). Binding on the extracted core (pending).
   * - R6
     - Gates see 3.6 V at the top of the VIN range.
     - Serious
     - VIN-domain logic on RAIL (clamped near 2.7 V), EN through a limiter, PUB held within three PMOS diodes of VIN, NMOS L of 0.6 um or more.
     - make stress at ff 105 C, 3.6 V: 3.18 V at most across any oxide but the disabled pass device's, since a weak pull-down on the bias's PMOS gate line keeps it a threshold below VIN while disabled.
   * - R7
     - A 1 ms VIN ramp leaves FB floating at sf and -40 C.
     - Serious
     - Ready detector with replicas of the input pair and a tree switch; it holds the gate at VIN and the soft-start at ground until both conduct.
     - Start-up rows with the 10 us ramp, and the own rows ready_release (1.59 V at slow_cold), ready_hold and ready_hysteresis. The 1 ms ramps of make crossings stop with a time step too small before the release (pending); the dip to 1.0 V and back completes with VOUT at most 1.204 V.
   * - R8
     - The model choosing its own code lands one step off at one corner in three.
     - Serious
     - The model is evaluated at the code that the procedure chose on the transistors.
     - Not built yet: the model (pending).
   * - R9
     - A binary tree passes distant taps while its select lines skew.
     - Serious
     - Gray select word, tree wired in Gray order, all zeros at the middle tap.
     - The run bench steps t across 0 and -1 with the logic running and holds VOUT to the applied code's target after 0.8 us of settling: 1.33% at tt, 0.61% at slow_cold, 0.68% at fast_hot_1v8 and 1.60% at fast_hot, where the overshoot after the step back to t = 0 misses 1.5% (pending); tests of the Gray helpers in tests/test_trim.py.
   * - R10
     - Flip-flops in the trim path cost CI about two hours of transients.
     - Serious
     - While RST_N is low the select follows TRIM, so trim runs stay operating points.
     - Not built yet: thrim_ctl (pending).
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
     - Not built yet: thrim_ctl, its release test at nonzero codes (pending).
   * - S2
     - Rows that the specification binds on the extracted layout pass on the schematic.
     - Serious
     - psrr and load_step run in the core's own analog configuration with the extracted core in place.
     - Not built yet: the drawn core. Until then these rows stand in signoff/pending under their own keys.
   * - F5
     - The run bench judged from 0.35 us, gave each trim step 300 ns, and stopped at the first step at ff, 105 C, 1.8 V.
     - Serious
     - Judged from the first clock edge against the applied code's target, 0.8 us of settling after each step, power-up inside the transient.
     - Rows regulate_typical, regulate and logic_supplied at the four corners (figures under R9).
   * - F6
     - 1 ms VIN ramps stop with a time step too small; R7 is unproven.
     - Serious
     - Not mended: the stops follow latch flips of the ready detector and the rail start-up on a slow ramp (note on slow VIN ramps).
     - make crossings (doc/crossings.md). The falling ramp of the CI ready bench completes at every corner: rows ready_hold and ready_hysteresis.
   * - F7
     - The operating point fails away from the three corners with the unramped transient op.
     - Serious
     - Ramped transient op in the configuration; the trim bench tries Newton first, the run bench powers up inside its transient.
     - Every bench but load_step and loop at fast_hot_1v8 and slow_cold; make crossings at twelve crossings.
   * - F9
     - The start-up bench judged settling against its own final value.
     - Minor
     - Settled means within 1% of the final value and of 1.200 V.
     - Row startup_settle (27.4 us at slow_cold).
