Thrim supply rejection from VIN to VOUT
.include spice/thrim.spice
.include benches/rig.spice
* Trim logic in its reset view (the rig), since the rig holds it in reset
.param iload=1m
.option klu

vin vin 0 dc {vdd} ac 1
xrig vin vout gate gate rig
* The core is a resistive load: a clocked CMOS core draws C*V*f, which is iload at 1.2 V
rload vout 0 {1.2/iload}

.control
save v(vout)
ac dec 20 1m 10meg
meas ac gain_dc find vdb(vout) at=1m
meas ac gain_100k find vdb(vout) at=100k
meas ac gain_1m find vdb(vout) at=1meg
let psrr_dc_db = -gain_dc
let psrr_100k_db = -gain_100k
let psrr_1m_db = -gain_1m
print psrr_dc_db psrr_100k_db psrr_1m_db
.endc
.end
