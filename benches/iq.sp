Thrim quiescent current at 0.1 mA, from a transient after start-up
.include spice/thrim.spice
.include benches/rig.spice
.param iload=0.1m

vin vin 0 pwl(0 0 10u {vdd})
xrig vin vout gate gate rig
vload vout load 0
rload load 0 {1.2/iload}

.control
save i(vin) i(vload)
tran 20n 120u
meas tran input avg i(vin) from=100u to=120u
meas tran output avg i(vload) from=100u to=120u
let iq_ua = 1e6 * (-input - output)
print iq_ua
.endc
.end
