Thrim load step 0.1 to 10 mA and back, 1 us edges
.include spice/thrim.spice
.include benches/rig.spice
* Trim logic in its reset view (the rig), since the rig holds it in reset
.option klu

vin vin 0 dc {vdd}
xrig vin vout gate gate rig
* The transient starts from the powered-up operating point, so the step comes after 5 us
vstep step 0 pwl(0 0.1m 5u 0.1m 6u 10m 25u 10m 26u 0.1m)
* The load draws the stepped current exactly while VOUT is above 1 V, and falls off below it
* only so that Newton's first steps cannot drag VOUT below ground
bload vout 0 i=v(step)*min(max(v(vout),0),1)

.control
save v(vout)

* The edges set their own steps, so the quiet stretches may take 20 ns ones
tran 5n 40u 0 20n
meas tran before find v(vout) at=4.9u
meas tran low min v(vout) from=5u to=25u
meas tran high max v(vout) from=25u to=40u
let undershoot_mv = 1000 * (before - low)
let overshoot_mv = 1000 * (high - before)
print undershoot_mv overshoot_mv
.endc
.end
