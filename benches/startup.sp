Thrim start-up: VIN ramped from 0 in 10 us at 0.1 mA
.include spice/thrim.spice
.include benches/rig.spice

vin vin 0 pwl(0 0 10u {vdd})
xrig vin vout gate gate rig
rload vout 0 {1.2/0.1m}

.control
save v(vout)
tran 10n 100u
meas tran final avg v(vout) from=95u to=100u
let outside = abs(v(vout) - final) gt 0.01 * final
meas tran settle when outside=0.5 fall=last
meas tran peak_v max v(vout)
let settle_us = 1e6 * settle
print settle_us peak_v
.endc
.end
