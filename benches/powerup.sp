Thrim power-up with the routed trim logic: VOUT and the select word once the configuration's power-up is over
.include spice/thrim.spice
.option klu

* The operating point is the configuration's power-up (VIN ramped over 10 us, 60 us in all). At
* slow_cold VOUT passes 0.55 V about 18 us in, where the logic's nodes leave the middle of the
* rail and resolve all at once. ngspice stopped there until the cells carried their drawn
* inner-node capacitance (note on the logic-node stops).
vin vin 0 {vdd}
vbandgap bandgap 0 {vref}
rbandgap bandgap vref 10k
ren vin en 1k

* TRIM at t = 0, clock stopped, logic held in reset, as in every bench but the run bench
rtrim4 trim4 0 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rclk clk 0 1k
rrst rst_n 0 1k

xdut vin 0 vout vref en trim4 trim3 trim2 trim1 trim0 clk rst_n thrim
xcout vout 0 cap_cmim w=800u l=833.3u
rload vout 0 {1.2/1m}

* Select word of t = 0 is 00000, so any line above ground counts
bselect select 0 v=max(max(v(xdut.xblocks.g4), v(xdut.xblocks.g3)),
+ max(max(v(xdut.xblocks.g2), v(xdut.xblocks.g1)), v(xdut.xblocks.g0)))

.control
save v(vout) v(select)
tran 10n 200n
meas tran vout_avg avg v(vout) from=0 to=200n
let vout_error_pct = 100 * abs(vout_avg - 1.2) / 1.2
meas tran select_v max v(select) from=0 to=200n
print vout_error_pct select_v
.endc
.end
