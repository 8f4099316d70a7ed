Thrim ready detector: VIN at which the loop is released on a slow ramp
.include spice/thrim.spice
.include benches/rig.spice

* Slow ramp up to 2.2 V, so the bias and the rail follow VIN
vin vin 0 pwl(0 0 50u 2.2)
xrig vin vout gate gate rig
rload vout 0 {1.2/1m}

.control
save v(vin) v(xrig.xdut.xcore.xbias_hold) v(xrig.xdut.rail)
tran 10n 50u
let hold_low = v(xrig.xdut.xcore.xbias_hold) lt 0.5 * v(xrig.xdut.rail)
meas tran released when hold_low=0.5 rise=last
meas tran release_v find v(vin) at=released
print release_v
.endc
.end
