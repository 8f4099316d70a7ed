# Gate stress while disabled

The own stress check (make stress, at ff 105 C and VIN = 3.6 V) first found the gate pull-up with 3.77 V across its oxide. The three-diode clamp meant to hold PUB at VIN - 3 V was overpowered by its pull-down (W = 1 um, L = 4 um), and PUB fell to 0.09 V. The pull-down now has a cascode on RAIL and a 0.15 um by 40 um device that passes about 1 uA, so PUB stays at 1.03 V (2.57 V below VIN). A floating node between the two devices then jumped by several volts on hold's edge in the transient, and a small cap_cmim on it keeps it still.

Three devices are still above 3.3 V while EN is low: the beta multiplier's xmp2 and xmn2 (3.45 V) and the sense replica (3.39 V). With the bias off, every PMOS mirror gate floats to within 0.15 V of VIN while its drain rests at 0 V. NMOS cascodes on RAIL did not help, because they conduct once their source is at 0 V, and they were taken out again. These stand in signoff/pending until the disabled state keeps the mirror drains up.
