# Trim bench bring-up

The trim bench drives ngspice as a shared library from Python, so that the trim reading, the check reading and the sweep all run in one session on one mismatch draw. These are the failures met while bringing it up on the first cells, with their causes and what the bench now does. The figures below come from single runs at tt unless a note says otherwise.

## The shared library skipped the kit's start-up file

Decks loaded through libngspice stopped with "Unknown model type psp103va". The shared library reads .spiceinit only from the working folder and ignores SPICE_USERINIT_DIR, so the OSDI models were never loaded. Calling ngSpice_nospiceinit before ngSpice_Init crashes the process, so we cannot switch the search off either. The session now runs the start-up file that SPICE_USERINIT_DIR names, line by line, right after ngSpice_Init.

## The first operating point came from the transient fallback

At 3.3 V, 27 C, 1 mA and t = 0 the op from zero ends in "Transient op finished successfully". Its end state is close to regulation (VOUT 1.20047 V), but it is not a DC solution. Gmin and source stepping do not reach the powered-up state of a loop with a soft-start and a ready latch, and raising gminsteps or srcsteps has no effect because the start-up file's optran line overrides both. The bench now writes the fallback's end state as .nodeset lines (wrnodev), reloads the deck and solves the op again. Only that Newton solution is taken as a reading, and a second fallback fails the run.

## Newton failed even from the exact solution

With the exact solution as .nodeset, the op still fell back, and at -40 C a DC sweep failed on its first step for a load change of 0.02 %. ngspice reported a singular matrix at internal nodes of the ladder resistors. Nodes held only by off switches (unselected tree branches, the clamp stack on PUB) have almost no DC conductance, so the matrix is near singular. The deck now gives every node 1e13 ohm to ground (.option rshunt). On the same solution VOUT read 1.2004654 V with 1e12 ohm, 1.2004386 V with 1e13 ohm and 1.2004361 V with 1e14 ohm, and 1e15 ohm did not converge, so the shunt moves VOUT by about 3 uV.

## Fresh operating points away from the trim condition

A fresh op at other conditions is slow or falls back even with the trim condition's solution as a hint. On an early set of cells, 1.8 V, 0.1 mA and 27 C took 45 s of gmin stepping. The bench therefore reaches them by continuation. A DC sweep of temperature carries the trim condition to 105 C and then to -40 C, the deck is reloaded with the sweep's last solution as the hint, and one DC sweep of a dummy source then walks VIN and the load through all nine corners of their range. The first point of each walk must repeat the value that led to it within 150 uV, which catches a jump to another state.

Note that ngspice starts every analysis from scratch, so a hint reaches a new analysis only through .nodeset and a reload.

## Mismatch draw across reloads

With `.option seed` in the deck, as the sign-off header has it, reset, alter, `option temp` and a reload with remcirc and source all keep the draw, while a deck without a seed draws anew on reset. The reload and alter cases are kept as a test in tests/test_ngspice.py. The bench also repeats the trim reading after its first reload and fails when it moved by more than 150 uV.

## Other codes could not be solved in most mismatch draws

With two mismatch samples at each VREF, five of the six runs first failed at the check reading (t = +10, +9, +1, -6 and -7), each with "Transient op failed, timestep too small" and "trouble with node vout". Three causes were found.

- The load was an ideal current sink, which drags VOUT far below ground in Newton's first steps. The bench now loads VOUT with a resistor that draws the load current at 1.2 V, as the other benches do.
- The TRIM pins were driven at vlogic from ideal sources, so during the transient operating point from zero the code gates had their inputs above their own rail (VOUT) while it started. The pins are now driven from VOUT, the rail of the core that drives them.
- The 1e13 ohm shunt from every node to ground, which Newton from a hint needs, stopped the transient operating point at most nonzero codes. It is now part of the hint, so it is present only in a solve from a hint.

The new code is no longer reached by a fresh start either. A transient from the trim condition's solution steps the TRIM pins with a 1 ns edge at 1 us, as the core's register would, and its end state at 40 us becomes the hint for the check reading. A slow edge had stopped where the code gates switch, and the fast one passes that point at once. With these changes the six runs at tt give an error after trim of 0.17 to 0.32%, and 0.33 to 3.9% before it.
