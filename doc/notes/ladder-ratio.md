# Ladder ratio at the middle code

The run bench first read VOUT 1.207 V at t = 0 where the ladder should give exactly 2 x VREF, an untrimmed error of 0.58% that used up a third of the specification's 1.5%. The generator rounded the two resistor chains below and above the taps to whole units of 20 um, and only their sum was then exact, so the tap fraction at t = 0 was 0.4972. The chains are now divided into equal resistors whose total is exact, and the generator's own check gives every tap within 1e-5 of 0.5/(1 + 0.0039 t). The middle code now reads 1.2011 V at tt.
