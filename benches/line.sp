Thrim line regulation at 10 mA, VIN 1.8 V against 3.3 V
.include spice/thrim.spice
.include benches/rig.spice

vin vin 0 dc 3.3
xrig vin vout gate gate rig
rload vout 0 {1.2/10m}

.control
save v(vout)

* Power-up operating points with 10 ns steps. At ss -40 C, 1.8 V with typical passives the
* configuration's 100 ns steps end with every node at NaN during the supply ramp.
optran 0 0 0 10n 200u 20u

op
let vout_3v3 = v(vout)
alter vin dc = 1.8
op
let vout_1v8 = v(vout)
let deviation_pct = 100 * abs(vout_1v8 - op1.vout_3v3) / op1.vout_3v3
print op1.vout_3v3 vout_1v8 deviation_pct
.endc
.end
