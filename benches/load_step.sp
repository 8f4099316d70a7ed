Thrim load step 0.1 to 10 mA and back, 1 us edges
.include spice/thrim.spice
.include benches/rig.spice

vin vin 0 dc {vdd}
xrig vin vout gate gate rig
vstep step 0 pwl(0 0.1m 20u 0.1m 21u 10m 40u 10m 41u 0.1m)
* The load draws the stepped current exactly while VOUT is above 1 V, and falls off below it
* only so that Newton's first steps cannot drag VOUT below ground
bload vout 0 i=v(step)*min(max(v(vout),0),1)

.control
save v(vout)
tran 5n 70u
meas tran before find v(vout) at=19.9u
meas tran low min v(vout) from=20u to=40u
meas tran high max v(vout) from=40u to=70u
let undershoot_mv = 1000 * (before - low)
let overshoot_mv = 1000 * (high - before)
print undershoot_mv overshoot_mv
.endc
.end
