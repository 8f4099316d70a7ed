# Model of errors and noise

The model (thrim/model.py) predicts VOUT from a handful of block results at one corner. By design VOUT is 2·VREF·(1 + 0.0039·t), which holds when the ladder's tap sits at exactly 0.5/(1 + 0.0039·t) of VOUT and the amplifier has no input error. The model replaces both by what the blocks actually do:

    r(t, T) · VOUT = VREF + e(VIN, I, T) + s · (VOUT - VOUT_loop)

Here r(t, T) is the fraction of VOUT that the tap tree passes to fb at code t and temperature T, and e is the amplifier's input error (fb - VREF) measured with VOUT near 1.2 V. It holds the offset at the trim condition (27 C, 3.3 V, 1 mA) and its shift with VIN (line), load (load regulation, including the offset shift of the adaptive bias) and temperature. The last term is the finite loop gain. Where a code moves VOUT away from the 1.2 V at which e was measured (VOUT_loop), the gate must move a little further and the input error changes by s = -1/A per volt, where A is the DC gain from the amplifier's input to VOUT with the load resistor in place. Solved for VOUT:

    VOUT = (VREF + e - s · VOUT_loop) / (r - s)

As an example, at tt the loop run gives e = +0.062 mV and A = 2.1e5, and the ladder run gives r(0) = 0.499983, so VOUT at t = 0 is 0.600062 / 0.499983 = 1.20016 V. The transistors read 1.20014 V.

Supply rejection is the loop's |VOUT/VIN| from an AC run, interpolated in frequency and in the logarithm of the load. Output noise is the loop's own .noise spectrum plus the ladder's noise at the tap, which reaches VOUT through 1/r below the crossover, integrated over the band.

## Parameters and where they come from

Every parameter comes from a run that the model bench (benches/model.py) makes itself at the corner, through the sign-off header and netlist, so thrim_core runs from its extracted layout and the other cells from their schematics. Nothing is cached or shared with other benches. `Parameters` refuses a missing code, temperature or grid point, a value that is not a finite number, and values outside plausible bounds.

| Parameter | Run | Conditions |
|---|---|---|
| r(t, T), ladder fraction | thrim_ladder alone, VOUT held at 1.2 V, the select lines driven at 2.7 V for each code's Gray word, fb read through the tree | 32 codes at -40, 27 and 105 C |
| Ladder noise | .noise at fb of the same deck, t = 0 | 27 C, 1 Hz to 1 MHz |
| e(VIN, I, T), offset, line, load and temperature | The whole regulator with the amplifier's FB taken from a source at exactly 0.5·VOUT (thrim_loop, derived from thrim_blocks). The ladder stays on VOUT as a load. Powered up like the trim bench, then walked by its DC sweeps | VIN 1.8, 3.3 and 3.6 V, 0.1, 1 and 10 mA, -40, 27 and 105 C |
| s = -1/A, finite loop gain | The same loop with the feedback fraction swept to the taps of t = -16 and t = +15, a least-squares slope of e against VOUT | trim condition |
| PSRR against frequency | .ac of the loop with VIN as the source | 3.3 V, 27 C, at 0.1, 1 and 10 mA |
| Loop noise | .noise of the loop at VOUT | 3.3 V, 27 C, 1 mA |

The bench then runs the production trim on the transistors of the whole regulator with the trim bench's own machinery (power-up, reading at t = 0, step to the chosen code, refine) and evaluates the model at the code that the transistors ended on. It prints `vout_diff_mv`, the absolute difference at the trim condition at that code, which the model_agreement row holds to 3 mV. It also prints the model's own choice of code (model_code), both untrimmed readings and the model's worst error after trim. Evaluating the model at the transistors' code matters because two untrimmed values a few microvolts apart can still fall on either side of a rounding boundary, and then the trimmed values differ by nearly a whole step. The tt run at VREF 0.618 V below shows exactly that.

## Agreement

The figures below were printed by `signoff sim signoff/thrim.toml model --corner CORNER -j 1`, one corner at a time, with thrim_core extracted and the other cells on the schematic. Each run took about one minute of CPU time, of which the block runs took about 35 s.

| Corner | Code | VOUT, transistors | VOUT, model | vout_diff_mv | Model's code |
|---|---|---|---|---|---|
| tt | 0 | 1.200137 V | 1.200164 V | 0.0266 | 0 |
| slow_cold | 0 | 1.200080 V | 1.200110 V | 0.0292 | 0 |
| fast_hot | 0 | 1.200207 V | 1.200231 V | 0.0239 | 0 |
| fast_hot_1v8 | 0 | 1.200207 V | 1.200231 V | 0.0239 | 0 |

The corner runs carry no mismatch and VREF is 0.6 V, so every corner trims at t = 0. To exercise other codes, the same bench ran at tt with `--at vref=0.582` and `--at vref=0.618`:

| VREF | Untrimmed, transistors | Untrimmed, model | Code | Trimmed, transistors | vout_diff_mv | Model's code |
|---|---|---|---|---|---|---|
| 0.582 V | 1.164137 V | 1.164163 V | +8 | 1.200458 V | 0.0271 | +8 |
| 0.618 V | 1.2361 V | 1.2362 V | -7 | 1.2024 V | 0.0259 | -8 |

At 0.618 V the two untrimmed readings differ by 27 uV but straddle the boundary between t = -7 and t = -8, so the model on its own would have chosen t = -8, the case of R8 in the design review.

Note that fast_hot and fast_hot_1v8 give the same figures. Both are ff with bcs passives, and every run of the bench is at the trim condition or over the whole VIN and temperature grid, so the corner's own VIN and temperature never enter.

## What the block runs show

At every corner the amplifier's input error stays below 0.4 mV over the whole grid (largest at 3.6 V, 0.1 mA and 105 C), so without mismatch the error after trim is set by the ladder and the quantisation. At the end taps the ladder's fraction departs from its design value by up to 0.15% (t = +15 at fast_hot and -40 C) and moves by about 0.13% between -40 and 105 C, because the contact resistance of the short tap segments has another temperature coefficient than the body. The model's worst error after trim without mismatch is 0.044 to 0.069% over the four corners.

| Corner | PSRR at DC, model | PSRR at 100 kHz, model | Noise 10 Hz to 100 kHz, model |
|---|---|---|---|
| tt | 65.8 dB | 28.1 dB | 91.6 uVrms |
| slow_cold | 67.8 dB | 27.4 dB | 95.3 uVrms |
| fast_hot | 63.9 dB | 28.8 dB | 88.1 uVrms |

These are the worst over 0.1, 1 and 10 mA at 3.3 V and 27 C, from the same runs. Only the tt column is at the conditions of the psrr and noise benches, and there the sign-off run in the README gives 65.7 dB, 28.7 dB and 93.8 uVrms (extracted). The loop run's feedback source has no pole at fb, so above the loop's crossover the model's PSRR is not that of the real ladder with its feed-forward capacitor.

## Limits

- The input error is measured at the corner's VREF (0.6 V). A part whose reference is 3% off moves the input pair's common mode by 18 mV, which the model ignores.
- The ladder's noise is taken at t = 0 for every code.
- In the yield run, a part's ladder mismatch is drawn at 27 C and applied unchanged at -40 and 105 C.

## Trim yield

`make yield` runs tools/trim_yield.py through `signoff sim design/model/yield.toml yield --corner tt -j 1`. It builds the nominal model from the same block runs, runs 20 mismatch samples of the ladder and the loop itself (seeds 1 to 20, the corner libraries switched to their mismatch sections), draws 1000 parts with VREF uniform within ±3%, trims each with the production procedure on the model's readings and judges the worst error over VIN, load and temperature against 1.5%. The results, failures included, are in doc/yield.md, which the tool writes.

## Planted fault

tests/faults/ladder_gray_order.patch makes the ladder generator wire each leaf of the tap tree by the Gray code of its select word instead of its inverse. Codes 0 to +3 are unaffected, but t = -1 selects the tap of t = -8. On a patched copy (`make ladder layout`, then `signoff sim signoff/thrim.toml run --corner tt -j 1`), regulate_typical read 3.21% against 1.5%, and the model bench on the same copy reported the ladder fraction at t = -1 2.8% above its design value at every temperature. With the trim logic in the regulator a run bench costs about 20 minutes, so sign-off now catches the fault with the own row ladder_step instead: benches/ladder.sp solves the ladder alone at each of the 32 codes, with its select lines at the clamped rail, and takes the largest deviation of a VOUT step from 0.39% of 1.2 V, in percent of the step. It reads 0.03% at tt and 0.36% at slow_cold (`signoff sim signoff/thrim.toml ladder` at the four corners, limit 10%), and 1100% on a patched copy at tt (ngspice by hand, models at tt).
