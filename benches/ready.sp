Thrim ready detector: VIN at which the loop is released on a slow ramp up, and held again on the way down
.include spice/thrim.spice
.include benches/rig.spice
* Trim logic in its reset view (the rig), since the rig holds it in reset
.option klu

* Slow ramp up to 2.2 V, so the bias and the rail follow VIN, then down to 0.8 V at the same rate
vin vin 0 pwl(0 0 50u 2.2 60u 2.2 92u 0.8)
xrig vin vout gate gate rig
rload vout 0 {1.2/1m}

.control
* VIN is 0 V at t = 0, so a short power-up of the bandgap source is the whole operating point
optran 0 0 0 40n 2u 1u
save v(vin) v(vout) v(xrig.xdut.xcore.xbias_hold) v(xrig.xdut.rail)
tran 10n 92u
let hold_low = v(xrig.xdut.xcore.xbias_hold) lt 0.5 * v(xrig.xdut.rail)
meas tran released when hold_low=0.5 rise=last from=0 to=55u
meas tran held when hold_low=0.5 fall=1 from=60u
meas tran release_v find v(vin) at=released
meas tran hold_v find v(vin) at=held
* The loop has lost its headroom once VOUT is 1% below 1.200 V; it must be held before that
meas tran lost when v(vout)=1.188 fall=1 from=60u
meas tran lost_v find v(vin) at=lost
let hold_margin_v = hold_v - lost_v
let hysteresis_v = release_v - hold_v
print release_v hold_v lost_v hold_margin_v hysteresis_v
.endc
.end
