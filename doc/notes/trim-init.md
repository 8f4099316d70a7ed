# Trim bench under the ramped transient operating point

With the configuration's init line at `optran 0 0 0 100n 200u 20u`, the trim bench failed at every corner before its first reading (`signoff sim signoff/thrim.toml trim --corner tt --samples 2 --at vref=0.6`, and the same at slow_cold and fast_hot_1v8). Two things had changed under it.

- The three leading zeros make ngspice skip Newton, gmin stepping and source stepping and go straight to the transient operating point. Every `op` of the bench then came from that transient, and the bench refuses such a reading, because its end state is not a DC solution. Loaded with the transient's end state as its hint, the same deck converged at once under `optran 1 1 1` to the same VOUT (1.19156 V in seed 1 at tt).
- The power-up and code-step transients print "Transient op started" for their initial point, which the bench took as a failure.

The bench now re-issues the init file's own optran line with the first three flags at 1, so every reading is tried by Newton first and the transient op is left as the fallback that the bench already handles. Its transients accept an initial point from the transient op and fail on any other problem.
