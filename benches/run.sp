Thrim main function: the regulator powers clocked logic while the trim steps across the middle code
.include spice/thrim.spice
.include benches/load_logic.spice

* VIN ramps from 0 in 10 us and the regulator starts up on its own at t = -1, with both blocks of
* logic in reset and the clock stopped. The clock starts at tclk0 and RST_N rises two periods
* later, so the trim logic leaves reset at a nonzero code and must hold it. TRIM then moves to
* t = +1, which the logic walks through t = 0 one step per period, and back to t = 0. The error is
* judged from the first clock edge to the end, and each move gets tband to reach its new code
* through the synchroniser and to settle. The clock runs at 10 MHz rather than the core's 50 MHz
* to bound the CPU time: with the extracted core every cycle costs several seconds. The start-up
* settles within 1% by 32 us at slow_cold, so the clock starts at 36.2 us; with the first edge at
* 36 us the run at tt once stopped at 38.7 us with a time step too small, 'cause unrecorded'.
.param tclk=100n tclk0=36.2u tstep1={tclk0+1.02u} tstep2={tclk0+2.62u} tband=1.2u tend={tclk0+4.22u}

* Supply, reference through 10 kohm, enable through 1 kohm
vin vin 0 pwl(0 0 10u {vdd})
vbandgap bandgap 0 {vref}
rbandgap bandgap vref 10k
ren vin en 1k

* Trim word from the MCU's register, which runs on VOUT: t = -1 (11111), then +1 (00001), then
* 0 (00000)
vlevel4 level4 0 pwl(0 1 {tstep1} 1 {tstep1+200p} 0)
vlevel0 level0 0 pwl(0 1 {tstep2} 1 {tstep2+200p} 0)
btrim4 tword4 0 V = v(level4) * v(vout)
btrim0 tword0 0 V = v(level0) * v(vout)
rtrim4 tword4 trim4 1k
rtrim3 tword4 trim3 1k
rtrim2 tword4 trim2 1k
rtrim1 tword4 trim1 1k
rtrim0 tword0 trim0 1k

* Clock and reset from the MCU, shared by the trim logic and the logic load. Reset rises while
* CLK is low, 5 ns before a rising edge, as the load's checker expects.
vclk clock 0 pulse(0 {vlogic} {tclk0} 1n 1n {tclk/2-1n} {tclk})
vrst reset 0 pwl(0 0 {tclk0+2*tclk-5n} 0 {tclk0+2*tclk-5n+200p} {vlogic})
rclk clock clk 100
rrst reset rst_n 1k
rclkctl clock clk_ctl 100
rrstctl reset rst_n_ctl 1k

* The macro's own top level with the routed trim logic, since this bench clocks it
xdut vin 0 vout vref en trim4 trim3 trim2 trim1 trim0 clk_ctl rst_n_ctl thrim

* Output: core decoupling, a resistor that draws 10 mA at 1.2 V, and the clocked logic
xcout vout 0 cap_cmim w=800u l=833.3u
rload vout 0 {1.2/10m}
xload vout 0 clk rst_n err thrim_load

* Deviation in percent from the target of the applied code, 0.39% per step about 1.200 V. While a
* move settles VOUT may lie anywhere between the old and the new target, and any excursion
* beyond them counts.
.param vminus={1.2*(1-0.0039)} vplus={1.2*(1+0.0039)}
vupper upper 0 pwl(0 {vminus} {tstep1} {vminus} {tstep1+1p} {vplus} {tstep2+tband} {vplus} {tstep2+tband+1p} 1.2)
vlower lower 0 pwl(0 {vminus} {tstep1+tband} {vminus} {tstep1+tband+1p} {vplus} {tstep2} {vplus} {tstep2+1p} 1.2)
bdeviation deviation 0 v=100*max(v(vout) - v(upper), v(lower) - v(vout))/1.2
.meas tran error_pct max v(deviation) from={tclk0} to={tend}

* The select word must hold t = -1 (Gray 10000) while the trim logic leaves reset and takes over,
* up to the first trim change; any line that leaves its level counts
bselect select 0 v=max(max(abs(v(xdut.g4) - v(vout)), v(xdut.g3)),
+ max(max(v(xdut.g2), v(xdut.g1)), v(xdut.g0)))
.meas tran release_select_v max v(select) from={tclk0} to={tstep1}

* ERR is 1 V for one clock period per wrong step, so its integral over tclk counts them
bwrong wrong 0 v=v(err)/{tclk}
.meas tran logic_errors integ v(wrong) from={tclk0+2*tclk+5n} to={tend}

.save v(vout) v(err) v(deviation) v(wrong) v(select)
.tran 2n {tend} 0 20n

.control
* The power-up is part of the transient, because ngspice's transient operating point ends with
* every node at 0 V once the XSPICE checker is in the circuit. XSPICE's own step control stays
* on (trtol 1): with trtol 7 the run stopped at clock edges near 40 and 63 us. VIN is 0 V at t = 0,
* so a short power-up of the bandgap source is the whole operating point.
optran 0 0 0 40n 2u 1u
run
* Leave at once, because batch mode would run the analysis a second time at exit
quit
.endc
.end
