Thrim beta-multiplier start from zero current, VIN ramped from 0 in 10 us
.include spice/thrim.spice
.include benches/rig.spice
* Trim logic in its reset view (the rig), since the rig holds it in reset
.option klu

vin vin 0 pwl(0 0 10u {vdd})
xrig vin vout gate gate rig
rload vout 0 {1.2/0.1m}

.control
* VIN is 0 V at t = 0, so a short power-up of the bandgap source is the whole operating point
optran 0 0 0 40n 2u 1u

* The bias resistor's voltage is the branch current times R
save v(xrig.xdut.xcore.xbias_ns)
tran 10n 30u
meas tran final avg v(xrig.xdut.xcore.xbias_ns) from=25u to=30u
let outside = abs(v(xrig.xdut.xcore.xbias_ns) - final) gt 0.02 * final
meas tran settle when outside=0.5 fall=last
let settle_us = 1e6 * settle
print settle_us final
.endc
.end
