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

## Other codes cannot be solved in most mismatch draws (open)

With two mismatch samples at each VREF, five of the six runs failed at the check reading (t = +10, +9, +1, -6 and -7), each with "Transient op failed, timestep too small" and "trouble with node vout". On the nominal models a fresh load at t = +1 and at t = -4 fails the same way. Three other routes to the new code stopped as well:

| Route | Where it stopped |
|---|---|
| Newton from the t = 0 solution, with all or only the analog nodes as .nodeset | transient fallback failed |
| DC sweep of one TRIM pin, 50 mV and 12.5 mV steps | TRIM near 0.6 V, the XOR threshold |
| Transient with a 1 us TRIM edge | TRIM = 0.57 V, before the gate output moved |

The cause has not been found. The ladder alone, fed with the Gray select word of every t from -16 to 15, divides 1.2 V to within 0.01 % of 0.6/(1 + 0.0039 t), and thrim_code with thrim_trim on ideal supplies switches cleanly at t = +1. The trouble therefore lies in the closed loop, with the code gates supplied from VOUT. Until it is found, the bench fails at the check reading with ngspice's message, and only draws that trim to t = 0 or to some small codes (t = +2 in one draw) complete.
