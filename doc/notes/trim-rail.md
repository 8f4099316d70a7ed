# Trim cell: rail clamp and level shifters, first attempts

These are the circuits of thrim_trim that did not work on the way to the one in spice/thrim_trim.spice, each with what went wrong and what replaced it. All runs were single-cell decks with the kit loaded by hand, at tt 27 C, ss -40 C and ff 105 C.

## Clamp referenced to a Vth stack

The first clamp compared the current of a stack of two PMOS diodes and one NMOS diode on RAIL with the current of a long PMOS whose gate sat at VSS. The clamp landed at 2.63 V at tt, 3.19 V at ss -40 C and 1.88 V at ff 105 C, so it broke the 3.1 V ceiling at ss. The stack ran in moderate inversion, where the threshold's process and temperature shifts add up at these corner pairs, and the reference current itself grew with RAIL, which widened the spread further.

We now bias the two detector devices near their zero-temperature-coefficient point (about 1.3 V each, gm/ID near 3), where ss at -40 C and ff at 105 C give nearly the same voltage, and compare them with a beta multiplier whose resistor is a triode NMOS gated by RAIL. That reference varies by a few percent between the corners. The clamp now sits at 2.69, 2.93 and 2.47 V.

## Mirror with a short device at a large drain voltage

The pg pull-down first copied the reference with L = 2 um while its drain sat near 3 V and the diode's near 0.4 V. The copy's current rose with its drain voltage, which follows VIN, and at ff 105 C RAIL rose by 0.32 V between VIN = 2.4 and 3.6 V. Lengthening both devices to 8 um cut the rise to 0.1 V, and the final cell moves by 16 mV between VIN = 3.0 and 3.6 V.

## Miller-compensated switch stuck at low VIN

The rail switch first had a high-impedance gate with a Miller capacitor to RAIL, pulled down only by a copy of the reference. With 1 uA drawn from RAIL at VIN = 1.8 V, RAIL stalled at 0.9 to 1.0 V at ss -40 C for tens of microseconds, because the capacitor dragged the gate up with RAIL and the reference cannot run below about 1.5 V. A start-up path now lifts st whenever VIN - RAIL exceeds a threshold, and st pulls the switch gate down until the reference runs.

## Start-up overshoot of the Miller loop

With that loop, a 10 us ramp to 3.6 V carried RAIL to 3.38 V at ss -40 C before the clamp caught up. The gate had been pulled down hard while RAIL was below the clamp and had to slew back by about 0.5 V through the Miller capacitor, with a net current of a few tens of nA. We replaced the loop: the switch is now a 107:1 mirror of a PMOS diode, so its gate is a low-impedance node and the rail current is 107 times (pull-down current minus detector current). The peak during the same ramp is 2.86 V at ss.

## Clamp diode with its well on the wrong terminal

A PMOS diode meant to keep st below RAIL + Vth had its well on st. With st below RAIL, the diffusion on RAIL forward-biased that well, and the cell drew 100 uA. The diode was removed, since st only rises while the reference is off.

## Long pull-up in the level shifter

The first level shifter pulled its input node up with a 70 um long PMOS gated by VSS, and a 9 fF capacitor from RAIL was to hold that node high during power-up. Once the long device inverted, its channel put about 25 fF on the node, so the node followed only a quarter of the RAIL ramp. At ff 105 C, S0 came up at 0.48 V with RAIL at 0.89 V, the output inverters drew 12 uA, and ngspice stopped with a time step too small. The pull-up is now a short PMOS copying the reference through pb, and the start-up device pulls pb low until the reference runs, so the pull-ups are fully on at power-up.

## Ringing after a select edge

With a 2 pF reservoir, a select edge into 150 fF dipped RAIL by 0.35 V, and the recovery overshot the clamp by 0.14 V at ff 105 C, because the switch delivers its full current until the detector catches up. A smaller switch (W = 4 um, L = 0.5 um, a quarter of the gate area) halved the load regulation to 60 mV/uA but raised the overshoot to 0.24 V. The 4 pF reservoir brings the dip to 0.18 V and the overshoot to 0.05 V.

## Open: operating point

Without hints, the cell's operating point fails Newton's gmin and source stepping at tt and ss with VIN = 3.3 V (two of nine points: tt, ss and ff at 1.8, 3.3 and 3.6 V), and ngspice finds it with its transient operating point instead. An earlier sizing of the same circuit failed at five of the nine, so the outcome is fragile. In the regulator's loop bench at tt every operating point went the transient way. At tt and 3.3 V that result (RAIL 2.685 V) equals the DC sweep's. Nodesets on RAIL, nb, pb, pg, st, dn and y let Newton converge at seven of the nine points with one set of values (RAIL at the lower of VIN and 2.7 V, nb 0.6 V, pb RAIL - 0.85 V, pg VIN - 0.6 V, st 0, dn RAIL/2, y VIN - 0.76 V), and at the last two, ss at 3.3 and 3.6 V, with values near the ss solution. benches/rig.spice now carries these hints.
