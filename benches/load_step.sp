Thrim load step 0.1 to 10 mA and back, 1 us edges
.include spice/thrim.spice
.include benches/rig.spice

vin vin 0 dc {vdd}
xrig vin vout gate gate rig
vstep step 0 pwl(0 0.1m 20u 0.1m 21u 10m 40u 10m 41u 0.1m)
* Load conductance steps between the 0.1 mA and 10 mA values at 1.2 V
bload vout 0 i=v(vout)*v(step)/1.2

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
