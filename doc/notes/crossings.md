# Crossing runs

The locked corners pair slow devices with cold and 1.8 V, and fast devices with hot and both ends of VIN. Before the corners count as closed, each block's shortest bench runs once at the crossings that the specification's ranges allow: ss at -40 C and ff at 105 C with typical passives, ff devices with wcs passives and ss devices with bcs passives, and sf and fs at both temperature ends and both ends of VIN. `make crossings` runs them, together with the 1 ms VIN ramps and the dip to 1.0 V of the note on slow VIN ramps, and writes doc/crossings.md.

`signoff sim` cannot run these. Its --corner takes only the configuration's corners (an unknown name is an error), and --at sets VIN, temperature and parameters but not the process or the passives. tools/crossings.py therefore writes its own deck for each run, like tools/stress.py: the kit's corner libraries (cornerMOSlv, cornerMOShv, cornerRES, cornerCAP, cornerHBT, cornerDIO), the configuration's options with seed 1, the temperature, the cells of signoff/thrim.toml and the kit's sg13g2 cells that the decks use, followed by the bench's own deck, whose measures are left as they are. The corner's vdd, vlogic and vref come last so that they override the deck's defaults. Each run gets a start-up file with the configuration's init line. A failed or missing figure is a failure in the report, and every figure is held to the row of the configuration that holds the same figure.

Including the kit's whole sg13g2_stdcell netlist made ngspice reject the rig's .nodeset line as a syntax error, so the script copies only the cells that the decks name.

| Block | Bench | Rows that judge it |
|---|---|---|
| Bias | bias_start | bias_startup |
| Start-up and soft-start | startup | startup_settle, startup_peak |
| Ready detector | ready | ready_release, ready_hold, ready_hysteresis |
| Loop, DC | line | line_1v8 |
| Loop, supply rejection | psrr at 0.1 mA | psrr_dc, psrr_100k |
| Loop, stability | loop at 1 mA | phase_margin_mid |

The run bench is left out, since it takes 5 to 10 minutes a corner.

## Results

The first run (`python3 tools/crossings.py -j 1`, 82 runs, doc/crossings.md) found every bench working at all twelve crossings, including fs at 105 C and 1.8 V, where the first cut's operating point ended in NaN. The ready and line benches set VIN themselves, so their figures repeat between the 1.8 V and 3.6 V crossings. Every row was met except the ready detector's at the hot crossings.

| Crossing | Hold margin (ready_hold, at least 0) | Hysteresis (ready_hysteresis, at least 20 mV) |
|---|---|---|
| ff 105 C, typical passives | -0.233 V | 157 mV |
| ff 105 C, wcs passives | -0.251 V | 165 mV |
| sf 105 C | -0.157 V | 16.7 mV |
| fs 105 C | -0.151 V | 159 mV |

At the cold crossings the margin is +4 mV. Every 1 ms ramp stopped early, as described in the note on slow VIN ramps, and every dip to 1.0 V completed with VOUT at most 1.204 V. Both misses stand in signoff/pending.
