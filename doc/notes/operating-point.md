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
