Thrim VIN dip: up from 0 in 10 us, then down to vlow and back in 20 us edges
.include spice/thrim.spice
.include benches/rig.spice
* Trim logic in its reset view (the rig), since the rig holds it in reset
.param vlow=1.0 iload=1m

vin vin 0 pwl(0 0 10u {vdd} 60u {vdd} 80u {vlow} 100u {vlow} 120u {vdd})
xrig vin vout gate gate rig
rload vout 0 {1.2/iload}

.control
save v(vin) v(vout)
tran 10n 180u
meas tran peak_v max v(vout) from=60u to=180u
meas tran low_v min v(vout) from=60u to=120u
meas tran final_v avg v(vout) from=170u to=180u
print peak_v low_v final_v
.endc
.end
