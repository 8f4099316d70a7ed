Thrim trim logic in reset: the routed netlist, its reset view and the RTL on the same TRIM steps

* The routed netlist (xrouted) and the reset view (xreset) side by side, each loading its own
* level shifters, with the RTL in Icarus as the reference. The logic is held in reset with its
* clock stopped, as the benches that use the reset view hold it.
vin vin 0 {vdd}
vout vout 0 {vlogic}
vbandgap bandgap 0 {vref}
rbandgap bandgap vref 10k
ren vin en 1k
rclk clk 0 1k
rrst rst_n 0 1k

* TRIM counts through all 32 codes, one every 100 ns, from drivers of 1 kohm with 1 ns edges
vtrim4 drive4 0 pulse(0 {vlogic} 1.6u 1n 1n {1.6u-1n} 3.2u)
vtrim3 drive3 0 pulse(0 {vlogic} 0.8u 1n 1n {0.8u-1n} 1.6u)
vtrim2 drive2 0 pulse(0 {vlogic} 0.4u 1n 1n {0.4u-1n} 0.8u)
vtrim1 drive1 0 pulse(0 {vlogic} 0.2u 1n 1n {0.2u-1n} 0.4u)
vtrim0 drive0 0 pulse(0 {vlogic} 0.1u 1n 1n {0.1u-1n} 0.2u)
rtrim4 drive4 trim4 1k
rtrim3 drive3 trim3 1k
rtrim2 drive2 trim2 1k
rtrim1 drive1 trim1 1k
rtrim0 drive0 trim0 1k

xrouted vout 0 clk rst_n trim4 trim3 trim2 trim1 trim0 ga4 ga3 ga2 ga1 ga0 thrim_ctl
xreset vout 0 clk rst_n trim4 trim3 trim2 trim1 trim0 gb4 gb3 gb2 gb1 gb0 thrim_ctl_reset
xshifta vin 0 vref en ga4 ga3 ga2 ga1 ga0 raila enaa enba sa4 sa3 sa2 sa1 sa0 sba4 sba3 sba2 sba1 sba0 thrim_trim
xshiftb vin 0 vref en gb4 gb3 gb2 gb1 gb0 railb enab enbb sb4 sb3 sb2 sb1 sb0 sbb4 sbb3 sbb2 sbb1 sbb0 thrim_trim

* The RTL, image built by make cosim. ngspice drops trtol from 7 to 1 for the whole circuit when
* XSPICE devices are present, which tripled the time points here; xtrtol keeps the default that
* every other bench runs with.
.option xtrtol=7
aadc [clk rst_n trim4 trim3 trim2 trim1 trim0] [dclk drst dt4 dt3 dt2 dt1 dt0] adc
.model adc adc_bridge(in_low={vlogic/2} in_high={vlogic/2})
artl [dclk drst dt4 dt3 dt2 dt1 dt0] [dg4 dg3 dg2 dg1 dg0] rtl
.model rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/thrim_ctl.vvp"]
adac [dg4 dg3 dg2 dg1 dg0] [gc4 gc3 gc2 gc1 gc0] dac
.model dac dac_bridge(out_low=0 out_high={vlogic} t_rise=1n t_fall=1n)

* Judged in the last 30 ns of every code, 65 ns after the TRIM edge
vwindow window 0 pulse(0 1 65n 1n 1n 29n 100n)
bdiff diff 0 v=v(window)*max(max(max(abs(v(ga4)-v(gb4)), abs(v(ga3)-v(gb3))), max(abs(v(ga2)-v(gb2)),
+ abs(v(ga1)-v(gb1)))), abs(v(ga0)-v(gb0)))
.param half={vlogic/2}
bwrong wrong 0 v=v(window)*min(1, abs(u(v(ga4)-half)-u(v(gc4)-half)) + abs(u(v(ga3)-half)-u(v(gc3)-half))
+ + abs(u(v(ga2)-half)-u(v(gc2)-half)) + abs(u(v(ga1)-half)-u(v(gc1)-half)) + abs(u(v(ga0)-half)-u(v(gc0)-half)))

.control
save v(diff) v(wrong) v(window)
* Only the shifters' rails need a power-up, and the routed logic makes the sign-off's 60 us one
* cost four minutes. Its steps are 1 ns: with the cells' drawn inner-node capacitance, 10 ns steps
* failed at the first time point of the power-up (cause not found, note on the logic-node stops).
optran 0 0 0 1n 4u 1u
tran 2n 3.2u
meas tran select_diff_v max v(diff) from=0 to=3.2u
meas tran wrong_s integ v(wrong) from=0 to=3.2u
meas tran window_s integ v(window) from=0 to=3.2u
let rtl_mismatches = 32 * wrong_s / window_s
print select_diff_v rtl_mismatches
.endc
.end
