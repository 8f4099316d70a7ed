# Core layout

The core (thrim_bias and thrim_ea) is drawn by layout/thrim_core.py, a klayout.db script that places the PDK's PCells (SG13_dev pmosHV, nmosHV, rppd, cmim, ptap1, ntap1) and wires them with routing rules written for this core. `make layout` writes build/layout/thrim_core.gds with the top cell thrim_core. The GDS is never committed. The script reads each transistor's nets, w, l and ng from the three schematic files, so a resize in the schematic needs no edit in the script. Only the floorplan tables (ROWS and CAPS) name instances.

![thrim_core](../thrim_core_layout.png)

The picture is written by layout/plot.py (`make layout-plot`).

## Floorplan

The transistors sit in five rows, from the bottom:

| Row | Contents |
|---|---|
| 0 | Folding sinks xmna/xmnb, NMOS cascodes xmcna/xmcnb |
| 1 | Input pair xm1, xm2, xm2s in their own well on tail, PMOS mirror xmpla/xmplb and its cascodes, tail source, PMOS cascode and tail biases |
| 2 | Bias PMOS (beta multiplier, static currents for the amplifier, ready replicas, run/hold gates, soft-start source, pull-up drive and clamp), xmrp in its own well on rna, then the rppd resistors xrb and xrf |
| 3 | Amplifier bias NMOS (xmnd, xmnpd, xmnvcp, xmvcn) and the bias NMOS, with xmcasp and xmpbd (l = 40 um) |
| 4 | The long gates, xmsu1 (l = 100 um) and xmoffp (l = 50 um) |

In every transistor group the drains and sources go up on Metal1 to one Metal3 line per net, and the gates go down through poly contacts to one Metal2 line per net. A routing channel of Metal3 tracks lies under each row. Drops reach a channel on Metal2 from the row below and on Metal4 from the row above, so the two never cross. A net that appears in several channels gets a vertical Metal4 spine in a column that no drop uses, and nets whose spans do not overlap share a track.

Every NMOS row has a ptap1 strip along its foot, and every NWell has an ntap1 strip along its own foot on its bulk net. There are three kinds of well: one for the PMOS on VIN in each row, one for the input pair on tail and one for xmrp on rna. The input pair's well is also enclosed by a substrate guard ring of four ptap1 strips, 0.8 um wide and 0.8 um outside the well. No row is taller than 20 um, so every N+ area outside an NWell lies within 20 um of a substrate tie (LU.b).

## Matching

The input pair is one diffusion of 20 fingers of 10 um. The 18 active fingers repeat the unit BCAACB three times (A = xm1, B = xm2, C = xm2s). Each device then has its centroid at the centre of every unit, and two fingers that share a drain are either both on fa (xm1) or both on fbo (xm2 and xm2s). The two end fingers are dummies with gate, source and drain on tail, which LVS drops.

The folding sinks xmna/xmnb and the mirror xmpla/xmplb are interdigitated in drain-sharing pairs (AABB BBAA ...). The cascode pairs xmpca/xmpcb and xmcna/xmcnb have different sources, so each two-finger unit gets its own diffusion and the units go in ABBA order.

## Capacitors

The MIM capacitors lie over the rows on Metal5 and TopMetal1. xcss, xcrdb, xcpbn and xcf sit over rows 0 to 2, and the two halves of Cc over rows 2 to 4. Cc is two devices of 4.75 pF because the kit allows at most 5625 um² in one MIM device (rule MIM.g). The first terminal of each cap_cmim is the top plate, reached by a TopMetal1 tab, a TopVia1 and a Metal5 island. The second terminal is the bottom plate on Metal5, reached by a Metal5 tab. Both tabs drop on Metal4 into the channel under the capacitor.

| Capacitor | Top plate | Bottom plate |
|---|---|---|
| xcc1, xcc2 (Cc, 9.5 pF) | fbo | VOUT |
| xcf | nbf | VSS |
| xcss | ss | VSS |
| xcpbn | pbn | VSS |
| xcrdb | RAIL | rdb |

The tabs of xcc1 and xcc2 drop into the channel over the input pair, so fbo stays short. In the extraction (`signoff extract signoff/thrim_core.toml thrim_core`) fbo carries 121 fF of wiring, which costs about 0.3 deg of phase margin at 2.4 deg per pF. The VOUT plates of Cc lie over the bias rows, and their largest coupling to a bias net is 13 fF (to RAIL).

## Area and sign-off

`signoff run signoff/thrim_core.toml` on this revision gives thrim_core.area_um2 = 19618 um² (about 157 um by 125 um), just inside the plan's 0.02 mm². The kit's DRC deck finds no error, LVS matches 74 devices and 11 ports, and the planted fault is caught. The core_bias_startup row (the extracted core with its neighbours as schematic, 10 us VIN ramp, limit 20 us) gives 10.0 us at tt, 10.8 us at slow_cold and 5.4 us at fast_hot, so the run ends in SIGNOFF PASS. Mismatch was not simulated. That start-up at slow_cold stopped with a time step too small on the code line g4 until the code lines g4 to g0 got their estimated wire loads (10 fF each) in the top level.

The schematic's as, ad, ps and pd are those of the drawing, written by `python3 layout/junctions.py build/extracted/thrim_core.spice --write` from the extracted netlist. Fingers that share a diffusion strip share its area, so the multi-finger devices dropped from 0.34 um times w to about 0.19 um times w per terminal.

## The whole regulator on the extracted core

signoff/thrim.toml gives thrim_core its layout key, so every bench of the regulator simulates the extracted core. The extracted netlist is flat and its inner nets carry the schematic's names with the dots of the lower levels turned into underscores (xbias/pb becomes xbias_pb). signoff translates probes only on a cell instance at the deck's top level, and our benches reach the core through the rig (xrig.xdut.xcore), so benches/rig.spice (.nodeset hints), bias_start.sp, ready.sp and core_start.sp now name the core's inner nets as xcore.xbias_NAME and xcore.xea_NAME. A `--schematic` run of a deck that includes the rig needs the dotted names back.

Single runs at tt (`signoff sim signoff/thrim.toml BENCH --corner tt`) on this revision. The schematic column comes from the same benches with the dotted names and without the layout key.

| Figure | Schematic | Extracted core |
|---|---|---|
| bias_start settle_us | 7.49 | 6.24 |
| psrr_dc at 0.1 / 10 mA (dB) | 63.48 / 79.91 | 63.53 / 79.93 |
| psrr_100k at 0.1 / 10 mA (dB) | 29.91 / 53.94 | 29.89 / 54.04 |
| psrr_1m at 0.1 / 10 mA (dB, stretch) | 20.07 / 33.30 | 19.25 / 33.17 |
| phase margin at 0.1 / 1 / 10 mA (deg) | 54.00 / 50.68 / 51.00 | 54.21 / 50.50 / 50.63 |
| undershoot / overshoot (mV) | 118.5 / 27.7 | 120.2 / 27.5 |
| startup settle_us / peak (V) | 14.80 / 1.2006 | 15.56 / 1.2006 |
| ready_release (V) | 1.300 | 1.398 |

The bias start-up figure depends on where the 2% band lies more than on when the core starts. In both netlists the beta multiplier runs from about 6 us, and its current then climbs slowly with VIN until the ramp ends. The wiring capacitance on pb and nb (11 to 22 fF to VSS) adds displacement current during the ramp. On an earlier revision of this layout, without the guard ring, the current at 10 us lay 2.04% above its final value (0.68% on the schematic), so the figure moved to the end of the ramp (10.0 us at tt). A small change in the wiring can move it back and forth between about 6 us and 10 us.

The table above was taken on the first drawing, before the amplifier's rework; the figures of the present core are in the README. At that time the trim bench stopped at its power-up, on both netlists, because its session read the configuration's optran line, which skips Newton. The bench now sets Newton first in its own session (note on the trim bench's operating point), and the trim row runs on the extracted core.

## Traps met

| Symptom | Cause | Fix |
|---|---|---|
| LVS: 194 nets, every finger's gate on a net of its own | The Metal1 stub under a gate stopped short of its poly contact | Metal1 covers the contact with 0.05 um to spare |
| DRC NW.e1 | An ntap in ThickGateOx needs 0.62 um of NWell around it | The well boxes extend 0.7 um past the tap strips |
| DRC pSD.b, EXTB.b, EXTB.c, Sal.b | rppd segments 1 um apart bring their pSD, EXTBlock and SalBlock too close | SegmentSpacing of 1.4 um |
| DRC M3.b (notch) | Two vias 0.4 um apart on a 0.3 um track leave a notch between their 0.39 um pads | Channel tracks are drawn 0.39 um wide, as wide as the pads |
| LVS: ports open, DRC Pin.f_M3 | The pin box ran off the end of a short track | Label and pin box sit at the middle of the track |
| ngspice: .nodeset syntax error once the layout key is set | The rig named the core's inner nets with dots | Flat names, as above |
| LVS: ports VSS and VOUT shorted | Cc grew to 79.5 um a side and its Metal5 bottom plate ran into the filter capacitor's placed beside it | The filter capacitor moved to the row of bias capacitors |
| DRC MIM.g | One MIM device of 6320 um² against the kit's 5625 um² | Cc as two halves of 56.2 um a side |
| Junction areas written to the wrong devices | layout/junctions.py named the core's nets with a fixed port list, which the new ports VCN and VCP shifted | The script reads the core's wiring from spice/thrim_core.spice |

The PCell draws the 0.15 um wide transistors (xmsu1, xmdl, xmpbd) with a dog-bone diffusion, and LVS reads them at their schematic width. LVS found nothing odd in the schematic.

## Fault

The planted fault cap_top_via_missing (tests/faults/cap_top_via_missing.patch) leaves out the TopVia1 of every capacitor's top-plate tab, so all the top plates float. The LVS of signoff/thrim_core.toml must fail on it.
