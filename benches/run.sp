Thrim main function: the regulator powers clocked logic while the trim steps across the middle code
.include spice/thrim.spice
.include benches/load_logic.spice

* The clock starts at 100 ns; errors are measured from tlogic, after VOUT has taken up the logic's current.
* The logic clocks for 1.1 us only, because every clock cycle costs over a second of CPU time.
.param tclk=20n tlogic=0.35u tstep1=0.5u tstep2=0.8u tsettle=0.3u tend=1.2u

* Supply, reference through 10 kohm, enable through 1 kohm
vin vin 0 {vdd}
vbandgap bandgap 0 {vref}
rbandgap bandgap vref 10k
ren vin en 1k

* Trim word from the MCU's register: t = 0, then -1 (11111), then 0 again
vtrim tword 0 pwl(0 0 {tstep1} 0 {tstep1+200p} {vlogic} {tstep2} {vlogic} {tstep2+200p} 0)
rtrim4 tword trim4 1k
rtrim3 tword trim3 1k
rtrim2 tword trim2 1k
rtrim1 tword trim1 1k
rtrim0 tword trim0 1k

xdut vin 0 vout vref en trim4 trim3 trim2 trim1 trim0 thrim

* Output: core decoupling, a resistor that draws 10 mA at 1.2 V, and the clocked logic
xcout vout 0 cap_cmim w=800u l=833.3u
rload vout 0 {1.2/10m}
vclk clock 0 pulse(0 {vlogic} 100n 150p 150p {tclk/2-150p} {tclk})
rclk clock clk 100
* Reset rises while CLK is low, 5 ns before a rising edge, as the checker expects
vrst reset 0 pwl(0 0 195n 0 {195n+200p} {vlogic})
rrst reset rst_n 1k
xload vout 0 clk rst_n err thrim_load

* Deviation in percent from 1.200 V at t = 0. While the trim steps and settles, VOUT may lie
* anywhere between the targets of t = 0 and t = -1, so the lower bound drops by 0.39% meanwhile.
vbound bound 0 pwl(0 1.2 {tstep1} 1.2 {tstep1+1p} {1.2*(1-0.0039)} {tstep2+tsettle} {1.2*(1-0.0039)} {tstep2+tsettle+1p} 1.2)
bdeviation deviation 0 v=100*max(v(vout) - 1.2, v(bound) - v(vout))/1.2
.meas tran error_pct max v(deviation) from={tlogic} to={tend}

* ERR is 1 V for one clock period per wrong step, so its integral over tclk counts them
bwrong wrong 0 v=v(err)/{tclk}
.meas tran logic_errors integ v(wrong) from=205n to={tend}

.save v(vout) v(err) v(deviation) v(wrong)
.tran 2n {tend}

.control
* The XSPICE checker only observes, so keep the analog step control that the other benches use
set xtrtol=7
run
* Leave at once, because batch mode would run the analysis a second time at exit
quit
.endc
.end
