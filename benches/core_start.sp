Thrim core start-up from zero current with its neighbours, VIN ramped from 0 in 10 us
.include spice/thrim.spice
.include spice/thrim_pass.spice
.include spice/thrim_ladder.spice
.include spice/thrim_trim.spice
.include spice/thrim_ctl_reset.spice
.include benches/rig.spice
* Trim logic in its reset view (the rig), since the rig holds it in reset

vin vin 0 pwl(0 0 10u {vdd})
xrig vin vout gate gate rig
rload vout 0 {1.2/0.1m}

.control
* The bias resistor's voltage is the branch current times R
save v(xrig.xdut.xcore.xbias_ns)
tran 10n 60u
meas tran final avg v(xrig.xdut.xcore.xbias_ns) from=55u to=60u
let outside = abs(v(xrig.xdut.xcore.xbias_ns) - final) gt 0.02 * final
meas tran settle when outside=0.5 fall=last
let settle_us = 1e6 * settle
print settle_us final
.endc
.end
