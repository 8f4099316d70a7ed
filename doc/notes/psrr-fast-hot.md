# PSRR at DC, fast and hot, 0.1 mA

With the input pair at an eighth of the cascode current, psrr_dc read 45.7 dB at fast_hot and 0.1 mA (limit 50). An AC run of the closed loop showed FB moving 2.6 mV for each volt on VIN, so the amplifier's own supply rejection was the limit, not the loop: its output follows VIN only by about 0.74, and the rest must come from an input error of (1 - a_g)/A_ea. With the output's impedance to ground Z_n, the DC rejection goes as gm1 Z_n.

Three changes that did not reach 50 dB:

| Change | psrr_dc at fast_hot, 0.1 mA | Why not |
|---|---|---|
| Cascodes twice as long (NMOS 2 um, PMOS 1 um) | 45.8 dB | the cascodes were not what loaded the output |
| Cascode bias diode at 12 and 16 times the current density | 45.9 and 46.3 dB | more Vds on the sinks, but Z_n barely moved |
| Pass device and replica at L = 0.6 um | 47.2 dB | undershoot rose to 151 mV |

What worked was more gm1: the pair now carries a quarter of the cascode current instead of an eighth, 52.0 dB at first and 51.7 dB in the sign-off run. The zero beta*gm1/Cc moved towards the crossover, so the pair was narrowed to 60 um, where it enters moderate inversion at 10 mA and its gm grows less than its current. The phase margin is 49.2 deg at worst (slow_cold, 1 mA).
