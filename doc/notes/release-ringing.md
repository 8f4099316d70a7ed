# Ringing after the load release

When the load falls from 10 to 0.1 mA over 1 us, VOUT rises slowly during the edge (the gate is
pulled up through Cc while the pass current still exceeds the load), peaks just after the edge, then
swings below its final value once and recovers over about 3 us. A probe of the load step at tt on
the schematic (Cc 9.5 pF) gave +37 mV at 41.07 us (the edge ends at 41 us), -25 mV at 41.85 us and a
settled VOUT by about 44.4 us.

The swing below comes from the adaptive bias. At the end of the edge the amplifier still runs at its
10 mA currents, because the sense line is filtered at about 160 kHz (time constant near 1 us), so it
drives the gate up fast and past the light-load value (the gate peaks 0.14 V above where it settles).
The loop then pulls the gate back with currents that fall as the filter discharges, which is the
half-period of about 0.8 us that shows as one ring. The slow tail after it is the amplifier's offset
moving with its bias current while nbf decays to the light-load value.

A small step at 0.1 mA does not show this (5 to 9% overshoot in the first cut), since the bias does
not move. Both swings stay inside the overshoot and undershoot rows: the worst release overshoot on
the schematic is 53 mV at fast_hot_1v8. The release belongs on the datasheet as a curve.
