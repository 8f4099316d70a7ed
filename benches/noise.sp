Thrim output noise from 10 Hz to 100 kHz
.include spice/thrim.spice
.include benches/rig.spice
* Trim logic in its reset view (the rig), since the rig holds it in reset
.param iload=1m

vin vin 0 dc {vdd} ac 1
xrig vin vout gate gate rig
rload vout 0 {1.2/iload}

.control
noise v(vout) vin dec 20 10 100k
setplot noise2
let vn_uvrms = 1e6 * onoise_total
print vn_uvrms
.endc
.end
