Thrim slow VIN ramp: 0 to vdd in 1 ms, held, then back to 0 in 1 ms, at 1 mA
.include spice/thrim.spice
.include benches/rig.spice
.param trise=1m thold=0.2m tfall=1m

vin vin 0 pwl(0 0 {trise} {vdd} {trise+thold} {vdd} {trise+thold+tfall} 0)
xrig vin vout gate gate rig
rload vout 0 {1.2/1m}

.control
save v(vin) v(vout) v(xrig.xdut.xcore.xbias_hold) v(xrig.xdut.rail)
tran 1u 2.2m
let hold_low = v(xrig.xdut.xcore.xbias_hold) lt 0.5 * v(xrig.xdut.rail)
meas tran released when hold_low=0.5 rise=last from=0 to={trise}
meas tran held when hold_low=0.5 fall=1 from={trise+thold}
meas tran release_v find v(vin) at=released
meas tran hold_v find v(vin) at=held
meas tran peak_v max v(vout) from=0 to=1.2m
meas tran final_v find v(vout) at=1.2m
print peak_v final_v release_v hold_v
.endc
.end
