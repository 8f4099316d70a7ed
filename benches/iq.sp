Thrim quiescent current at 0.1 mA, from a transient after start-up
.include spice/thrim.spice
.include benches/rig.spice
* Trim logic in its reset view (the rig), since the rig holds it in reset
.option klu
.param iload=0.1m

vin vin 0 pwl(0 0 10u {vdd})
xrig vin vout gate gate rig
vload vout load 0
rload load 0 {1.2/iload}

.control
* VIN is 0 V at t = 0, so a short power-up of the bandgap source is the whole operating point
optran 0 0 0 40n 2u 1u
save i(vin) i(vload)
* Iq is flat to 1 nA from 50 us on at tt
tran 20n 70u
meas tran input avg i(vin) from=50u to=70u
meas tran output avg i(vload) from=50u to=70u
let iq_ua = 1e6 * (-input - output)
print iq_ua
.endc
.end
