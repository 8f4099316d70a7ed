Thrim line regulation at 10 mA, VIN 1.8 V against 3.3 V
.include spice/thrim.spice
.include benches/rig.spice
* Trim logic in its reset view (the rig), since the rig holds it in reset
.option klu

* One power-up at 3.3 V, then VIN steps down to 1.8 V in 1 us and the loop settles
vin vin 0 pwl(0 3.3 1u 3.3 2u 1.8)
xrig vin vout gate gate rig
rload vout 0 {1.2/10m}

.control
save v(vout)

* At 3.3 V the soft-start node charges toward 3 V. At slow_cold it is at 2.4 V after 45 us, where
* VOUT is still 40 uV low, and at 2.8 V after 70 us, where VOUT has settled, so this power-up is
* longer than the configuration's. VOUT has settled to 1 uV at 1.8 V 14 us after the step.
optran 0 0 0 10n 70u 10u
tran 50n 16u 0 50n
let vout_3v3 = v(vout)[0]
let vout_1v8 = v(vout)[length(v(vout)) - 1]
let deviation_pct = 100 * abs(vout_1v8 - vout_3v3) / vout_3v3
print vout_3v3 vout_1v8 deviation_pct
.endc
.end
