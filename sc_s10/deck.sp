s10
.include /tmp/lead/models_tt.spice
.include /tmp/lead/inc.spice
.include /tmp/lead/stub_trim.spice
.option reltol=1e-4 method=gear abstol=1e-10 vntol=1e-5
.param vdd=3.3 vref=0.6 vlogic=1.2
.include /work/main/benches/rig.spice

vin vin 0 pwl(0 0 10u {vdd})
xrig vin vout gate gate rig
bload vout 0 i={10m+0}*tanh(max(v(vout),0)/0.05)

.control
save v(vout)
tran 10n 100u uic
meas tran final avg v(vout) from=95u to=100u
let outside = abs(v(vout) - final) gt 0.01 * final
meas tran settle when outside=0.5 fall=last
meas tran peak_v max v(vout)
let settle_us = 1e6 * settle
print settle_us peak_v
.endc
.end
