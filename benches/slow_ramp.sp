Thrim slow VIN ramp: 0 to vdd in 1 ms, held, then back to 0 in 1 ms, at 1 mA
.include spice/thrim.spice
.include benches/rig.spice
* Trim logic in its reset view (the rig), since the rig holds it in reset
.param trise=1m thold=0.2m tfall=1m

vin vin 0 pwl(0 0 {trise} {vdd} {trise+thold} {vdd} {trise+thold+tfall} 0)
xrig vin vout gate gate rig
rload vout 0 {1.2/1m}

.control
save v(vin) v(vout) v(xrig.xdut.xcore.xbias_hold) v(xrig.xdut.rail)

* With the 1 us step that the ramp allows, the step control walks into the flips of the rail
* start-up, the level shifters and the ready latch and stops there; 10 ns carries every flip.
tran 10n 2.2m 0 10n

* The times of the PWL source, which .control cannot read from .param
let hold_low = v(xrig.xdut.xcore.xbias_hold) lt 0.5 * v(xrig.xdut.rail)
meas tran released when hold_low=0.5 rise=last from=0 to=1m
meas tran held when hold_low=0.5 fall=1 from=1.2m
meas tran release_v find v(vin) at=released
meas tran hold_v find v(vin) at=held
meas tran peak_v max v(vout) from=0 to=2.2m
meas tran final_v find v(vout) at=1.2m
meas tran lost when v(vout)=1.188 fall=1 from=1.2m
meas tran lost_v find v(vin) at=lost
let hold_margin_v = hold_v - lost_v
print peak_v final_v release_v hold_v lost_v hold_margin_v
.endc
.end
