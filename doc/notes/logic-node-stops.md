# Simulator stops in the trim logic

The first clean-clone run with thrim_ctl wired in (revision d57be25) lost five runs to ngspice's "time step too small". At slow_cold, the power-up operating points of the line bench, the loop bench at 1 mA and the noise bench stopped at xrig.xdut.xctl.xn095.net1, the inner node of one sg13g2_xor2_1 of the trim logic. So did the ready bench's ramp at 52.3 us. The run bench at fast_hot_1v8 stopped at 36.7 us with its cause unrecorded. That is the clock edge at which trim_sync_0, an input of the same XOR, first loads TRIM after reset. The planted ladder fault's run at tt stopped at the same time.

Cause: not found. The XOR is one of the cells that the netlist gained when the output multiplexers went in (F13 of the design review). With the logic's first netlist the same line, loop, noise and ready decks completed at slow_cold, and the run bench at tt and fast_hot. The netlist alone, at ff and 105 C, stopped at that cell on a clock edge with ngspice's default abstol of 1 pA, and completed with the sign-off's 100 pA. So the node sits at the edge of what the step control can carry. It is not a wrong logic level, since every run that completed gave the expected select word and no wrong cycle of the logic load.

Fix: none yet. The affected rows stand in signoff/pending with their figures at the other corners. Options to try are the tolerances of the sign-off, a netlist from another run of the flow, and hints for the logic's inner nodes in the power-up.
