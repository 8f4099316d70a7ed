# Amplifier headroom

The folding sinks of the first cut sat at the triode edge at slow_cold: 0.238 V against a Vdsat of
0.230 V at 10 mA, and 0.062 V against 0.094 V at 0.1 mA. Their cascode bias came from a diode at 8
times the cascodes' current density, which gives a few Vt in weak inversion and too little at the
light-load end. A wider cascode alone lowers its Vgs but leaves the weak-inversion end short.

The NMOS cascode diode now carries a 1.6 uA static current from the bias cell beside a small adaptive
part (I_d/32), so its density, and the sinks' Vds, is set by the static current at light load and by
the adaptive current at 10 mA. The PMOS side had the opposite problem at 10 mA, fast and hot, where
its cascode was in triode: its diode is wider now and takes 0.1 uA of static current for the light
load, where the gate sits only 0.38 V below VIN and mirror and cascode share about 0.1 V of margin.

## Vds - Vdsat at slow_cold (ss, -40 C, VIN 1.8 V)

From `make headroom` (an operating point at each load, schematic, `abs(vds) - abs(vdss)` of the PSP
model), in volts.

| Device | 0.1 mA | 1 mA | 10 mA |
|---|---|---|---|
| tail xmtail | 0.362 | 0.292 | 0.066 |
| input pair xm1, xm2 | 1.002 | 1.053 | 1.058 |
| sinks xmna, xmnb | 0.172 | 0.142 | 0.122 |
| NMOS cascode xmcna (fa side) | 0.661 | 0.587 | 0.221 |
| NMOS cascode xmcnb (gate side) | 0.753 | 0.647 | 0.285 |
| PMOS mirror xmpla, xmplb | 0.036 | 0.060 | 0.154 |
| PMOS cascode xmpca (diode side) | 0.576 | 0.586 | 0.528 |
| PMOS cascode xmpcb (gate side) | 0.484 | 0.526 | 0.464 |

The tail's 66 mV at 10 mA is the input pair's headroom at VIN 1.8 V (its Vsg is 0.98 V there), and the
mirror's 36 mV at 0.1 mA is the weak-inversion end of the PMOS side, which a larger static current
would widen at the cost of the output cascode at fast and hot.
Over all four corners and the three loads the smallest margin is 30 mV (the PMOS output cascode at
fast_hot and 10 mA); `make headroom` prints the smallest margin of each run and the device that holds it.
