# Loop stability of the first cut

The first closed loop oscillated at 0.1 mA (a 230 kHz relaxation on VOUT) and Tian's bench gave a phase margin of -38 degrees at 1 mA. Four faults were behind it.

## PMOS cascode in triode

The cascode gate bias (a 1 um / 4 um diode) sat 1.6 V below VIN, so the load devices took 0.65 V and the output cascode was left with 20 mV at the gate voltage that 1 mA needs. The amplifier's gain fell to 25 dB. The bias diodes are now sized for 8 times (NMOS) and 16 times (PMOS) the cascodes' current density.

## The adaptive bias added phase inside the loop

The sense current reaches the sinks at once, but the tail only through the slower PMOS diode, so a fall of the gate first pulled the gate further down. With the sense path cut, the margins rose from near zero to 36 and 25 degrees. The sinks' gate line is now filtered by rppd and cap_cmim at about 160 kHz, which kept the adaptive bias and gave 46 and 41 degrees.

## Folding pole against the crossover

Above the zero beta*gm1/Cc the loop falls at one pole with a crossover near gm_pass*Cc/(C_gate*C_out), and the folding pole gm_c/Cc must lie above it. Both conditions hold together only if the cascodes' gm is several times the input pair's, so the cascodes carry four times the input devices' current, and Cc was 7 pF. The later load-step
work moved Cc to 9.5 pF and widened the cascodes (see the note on the load-step margin).

## Gate-to-VIN capacitor against the load step

The plan put 5 pF of cap_cmim from the gate to VIN for PSRR at 100 kHz. With it the undershoot was 198 mV (limit 150), because Cc then moved the gate by only 1.2 times the VOUT drop. Without it the undershoot is 121 mV at tt and PSRR at 100 kHz is still 25 dB at 0.1 mA, so the capacitor was removed. The row is kept at every corner by signoff.
