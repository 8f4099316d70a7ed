Thrim start-up: VIN ramped from 0 in 10 us at 0.1 mA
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
save v(vout)
tran 10n 60u
meas tran final avg v(vout) from=55u to=60u
meas tran peak_v max v(vout)

* Settled means within 1% of the final value and within 1% of 1.200 V, so a start-up that
* ends in a wrong state reads the whole run as its settling time, which is past the 50 us limit
let outside = (abs(v(vout) - final) gt 0.01 * final) + (abs(v(vout) - 1.2) gt 0.012)
let late = (outside gt 0) * time
meas tran settle max late
let settle_us = 1e6 * settle
let final_error_pct = 100 * abs(final - 1.2) / 1.2
print settle_us peak_v final_error_pct
.endc
.end
