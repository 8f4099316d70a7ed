Thrim trim logic leaving reset at t = -1 right after the power-up: select word and VOUT over its first clock edges
.include spice/thrim.spice
.option klu

* The operating point is the configuration's power-up with the logic in reset and the clock
* stopped. The clock then starts at tclk0 and RST_N rises two periods later, so trim_sync loads
* TRIM on the fourth rising edge after the release. The run bench stopped at fast_hot_1v8 on
* that edge until the cells carried their drawn inner-node capacitance (note on the logic-node
* stops).
.param tclk=100n tclk0=100n

vin vin 0 {vdd}
vbandgap bandgap 0 {vref}
rbandgap bandgap vref 10k
ren vin en 1k

* TRIM at t = -1 (11111) from a register on VOUT, so each bit is VOUT through 1 kohm
btrim tword 0 V = v(vout)
rtrim4 tword trim4 1k
rtrim3 tword trim3 1k
rtrim2 tword trim2 1k
rtrim1 tword trim1 1k
rtrim0 tword trim0 1k

* Reset rises while CLK is low, 5 ns before a rising edge
vclk clock 0 pulse(0 {vlogic} {tclk0} 1n 1n {tclk/2-1n} {tclk})
vrst reset 0 pwl(0 0 {tclk0+2*tclk-5n} 0 {tclk0+2*tclk-5n+200p} {vlogic})
rclk clock clk 100
rrst reset rst_n 1k

xdut vin 0 vout vref en trim4 trim3 trim2 trim1 trim0 clk rst_n thrim
xcout vout 0 cap_cmim w=800u l=833.3u
rload vout 0 {1.2/1m}

* The select word of t = -1 is 10000 and must hold through the release and the edges after it
bselect select 0 v=max(max(abs(v(xdut.xblocks.g4) - v(vout)), v(xdut.xblocks.g3)),
+ max(max(v(xdut.xblocks.g2), v(xdut.xblocks.g1)), v(xdut.xblocks.g0)))

.control
save v(vout) v(select)
* Ten clock periods from tclk0, the last two averaged for VOUT
tran 1n 1.1u 0 10n
meas tran select_v max v(select) from=0 to=1.1u
meas tran vout_avg avg v(vout) from=0.9u to=1.1u
let vout_error_pct = 100 * abs(vout_avg - 1.2 * (1 - 0.0039)) / (1.2 * (1 - 0.0039))
print select_v vout_error_pct
.endc
.end
