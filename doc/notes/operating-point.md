# Operating point of the whole regulator

The first benches failed their operating point at one load or another: Newton, gmin stepping and source stepping all gave up, and ngspice's transient fallback either timed out or stopped in the middle of a start-up. Four causes were found, each with its own fix.

## An ideal current sink dragged VOUT negative

With the load as an ideal current source, any Newton step that left the pass device short of the load current pulled VOUT to tens of volts below ground through the ladder. The rppd ladder's r3_cmc model then warned of voltages above its vmax and the matrix went singular at the ladder nodes. A tanh-limited sink removed the pull but overflowed to NaN at large arguments. The benches now load VOUT with a resistor (1.2 V / iload), which is also the better model of a clocked core, whose current is C V f. The load-step bench steps a conductance.

## Weak pull-downs on the TRIM pins gave NaN at zero bias

thrim_code first had sg13_lv keepers (W = 0.15 um, L = 10 um) from each TRIM pin to ground with their gates on VOUT. At VIN = 0 the operating point came out as NaN, and the keepers also drew 2.3 uA each with a pin high. They were removed. A TRIM pin is driven by the microcontroller's core, which holds it low while it is unpowered.

## Current tolerance too tight for a 3000 um device

With abstol at 1 pA, Newton did not settle the 10 mA pass current to within its tolerance. The configuration sets abstol = 1e-10 and vntol = 1e-5, which are still far below the 0.1 mA smallest load and the 0.1 mV resolution the trim needs.

## Bistable nodes

The beta multiplier, the ready latch, the soft-start node and the rail reference of thrim_trim each have a second, dead solution. benches/rig.spice gives nodesets for them, and ngspice's transient operating point runs for 100 us (init in signoff/thrim.toml) where Newton still fails, which is long enough for the soft-start to finish.

## The code buffer's inner node on the extracted core

With the extracted core in place, the ramped transient operating point stopped with a time step too small at slow_cold in the line bench, in the loop bench at 0.1 and 1 mA and in the PSRR bench at 10 mA, each time on the inner node of the sg13g2_buf_1 in thrim_code (xcode.xbuf4.net1). That node sits between two gates powered from VOUT, which is near 0 V early in the ramp, so nothing but gmin holds it. A slower supply ramp, a larger gmin and Newton first did not help (Newton first found VOUT at 0 V at 1.8 V). A shunt of 1e12 ohm on every node (rshunt in the configuration's options) lets all four runs complete: 0.0045% line deviation, 71.0 dB PSRR at DC and 54.7 and 47.1 deg of phase margin at 0.1 and 1 mA, in single runs of the same decks. The shunt leaks 1.2 pA at 1.2 V, against 1 uA and more in every branch it touches, and it loads the gate node (about 1 Gohm) by 0.1%. At the crossing ss, -40 C, 1.8 V with typical passives the line bench still stopped on the same node with the shunt. A first step of 10 ns instead of 100 ns in the transient operating point (optran) let it complete (0.0045%), where a shunt of 1e11 ohm and a supply ramp of 100 us did not; 1e10 ohm also helped, but loads the gate node by about 10%. The 10 ns step was not kept: with it the run bench stopped at slow_cold with a time step too small at a clock edge (39.8 us, cause unrecorded), which it had passed with 100 ns, so that crossing stays on the pending list.

## After the lockout and the replica's cascode

The same stops came back in other decks once the undervoltage lockout and the sense replica's cascode were in. They are not tied to one node: the failing Newton step ends with every node at NaN, and the set of failing decks moves with every small change in the trim cell (note on the ready hold). We mended each one at the bench that stopped, not in the configuration, because a 10 ns step in the configuration's init line had stopped the run bench before.

| Stop | Cause as seen | Fix |
|---|---|---|
| psrr at slow_cold, 0.1 mA | NaN in the 20 us supply ramp of the transient operating point | The PSRR bench sets its own optran line with 10 ns steps |
| loop at slow_cold, 1 mA | The same | The loop bench, likewise |
| line at ss -40 C, 1.8 V | The same | The line bench, likewise |
| run at tt, at 38.7 us | Time step too small at a clock edge, cause unrecorded | The clock starts at 36.2 us instead of 36 us |
| trim, 3 of 90 draws at fast_hot | NaN in the 20 ns power-up transient at VIN near 1 V | The bench powers that part up again from a fresh load with 5 ns steps |

With these, the clean-clone run of 550d23e completed every deck but the three trim draws, which `signoff sim signoff/thrim.toml trim --corner fast_hot` then completed with the second power-up. Six crossing runs outside CI still stop in the same way (pending, crossing_ops).
