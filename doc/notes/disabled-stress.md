# Gate stress while disabled

The own stress check (make stress, at ff 105 C and VIN = 3.6 V) first found the gate pull-up with 3.77 V across its oxide. The three-diode clamp meant to hold PUB at VIN - 3 V was overpowered by its pull-down (W = 1 um, L = 4 um), and PUB fell to 0.09 V. The pull-down now has a cascode on RAIL and a 0.15 um by 40 um device that passes about 1 uA, so PUB stays at 1.03 V (2.57 V below VIN). A floating node between the two devices then jumped by several volts on hold's edge in the transient, and a small cap_cmim on it keeps it still.

Three devices were then still above 3.3 V while EN was low: the beta multiplier's xmp2 and xmn2 (3.45 V) and the sense replica xmsense (3.39 V). With the bias off, pb and every PMOS mirror gate on it floated to within 0.15 V of VIN, while nb was held at 0 V and the amplifier's bias diode (SENSE) rested near 0.2 V. NMOS cascodes on RAIL did not help, because they conduct once their source is at 0 V.

The disabled state now keeps pb a threshold below VIN. A 0.15 um by 50 um NMOS (xmoffp in thrim_bias) from pb to VSS, gated by ENB, draws a small current through the PMOS diode xmp1 while EN is low, and is off while EN is high. xmoff still holds nb at 0 V, so the beta multiplier cannot run. The mirrors on pb pass copies of that current, which lifts SENSE through xmstat and the amplifier's bias diode. The amplifier's outputs cannot overcome the gate pull-up, so the pass device stays off.

| Device | Gate-drain while disabled, before | After |
|---|---|---|
| xbias.xmp2 | 3.45 V | 3.11 V |
| xbias.xmn2 | 3.45 V | 3.11 V |
| xpass.xmsense | 3.39 V | 3.18 V |
| xbias.xmoffp (new) | | 2.90 V |

The figures are from `make stress` (ff, 105 C, VIN 3.6 V, schematic). The worst gate-drain voltage of any device other than the disabled pass device is now 3.18 V (xmsense and xtrim.xmbt). The price is the disabled supply current, which rose from 1.9 uA to 7.0 uA in the same bench between 90 and 110 us (EN low) with a 100 um gate, and 1.05 mA was drawn while enabled at 1 mA. The gate was then shortened to 50 um, so that the device fits the drawn core's row of long gates; `make stress` still passes with the worst gate-drain voltage at 3.18 V, and the disabled current, about twice as large, was not measured again. No power-down current is specified yet.

## Shorter bench with the trim logic in the netlist

With thrim_ctl's 1442 transistors in the regulator, `make stress` took 6.3 minutes on one core. The bench now drops EN at 45 us instead of 70 us, returns it at 75 us instead of 110 us and ends at 120 us instead of 170 us, which still leaves the start-up at ff and 105 C settled before EN drops and after it returns. In that run (schematic, with thrim_ctl) `make stress` took 4.6 minutes and gave the same worst voltages as the longer timeline with the logic: 3.013 V gate to source (xcore.xbias.xmrp) and 3.163 V gate to drain, with no failure. The disabled pass device's 3.598 V gate to drain now falls at 75 us.
