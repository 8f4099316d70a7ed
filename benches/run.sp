Thrim main function: the regulator powers clocked logic while the trim steps across the middle code
.include spice/thrim.spice
.include benches/load_logic.spice

* VIN ramps from 0 in 10 us and the regulator starts up on its own, with the logic in reset and
* the clock stopped. The clock starts at tclk0 and the error is judged from that first edge to the
* end. Each trim step gets tsettle before VOUT is held to its new target. The clock runs at 10 MHz
* rather than the core's 50 MHz to bound the CPU time: with the extracted core every cycle costs
* several seconds, and at 20 MHz the run at slow_cold did not finish in 20 minutes. The start-up
* settles within 1% by 32 us at slow_cold, so the clock starts at 36.2 us. With the first edge at
* 36 us the run at tt stopped at 38.7 us with a time step too small, 'cause unrecorded'.
.param tclk=100n tclk0=36.2u tstep1={tclk0+1.5u} tstep2={tclk0+3.1u} tsettle=0.8u tend={tclk0+4.7u}

* Supply, reference through 10 kohm, enable through 1 kohm
vin vin 0 pwl(0 0 10u {vdd})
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
vclk clock 0 pulse(0 {vlogic} {tclk0} 150p 150p {tclk/2-150p} {tclk})
rclk clock clk 100
* Reset rises while CLK is low, 5 ns before a rising edge, as the checker expects
vrst reset 0 pwl(0 0 {tclk0+2*tclk-5n} 0 {tclk0+2*tclk-5n+200p} {vlogic})
rrst reset rst_n 1k
xload vout 0 clk rst_n err thrim_load

* Deviation in percent from the target of the applied code, 1.200 V at t = 0 and 0.39% lower at
* t = -1. For tsettle after each step VOUT may lie anywhere between the two targets, and any
* excursion beyond them counts.
.param vlow={1.2*(1-0.0039)}
vupper upper 0 pwl(0 1.2 {tstep1+tsettle} 1.2 {tstep1+tsettle+1p} {vlow} {tstep2} {vlow} {tstep2+1p} 1.2)
vlower lower 0 pwl(0 1.2 {tstep1} 1.2 {tstep1+1p} {vlow} {tstep2+tsettle} {vlow} {tstep2+tsettle+1p} 1.2)
bdeviation deviation 0 v=100*max(v(vout) - v(upper), v(lower) - v(vout))/1.2
.meas tran error_pct max v(deviation) from={tclk0} to={tend}

* ERR is 1 V for one clock period per wrong step, so its integral over tclk counts them
bwrong wrong 0 v=v(err)/{tclk}
.meas tran logic_errors integ v(wrong) from={tclk0+2*tclk+5n} to={tend}

.save v(vout) v(err) v(deviation) v(wrong)
.tran 2n {tend} 0 5n

.control
* The power-up is part of the transient, because ngspice's transient operating point ends with
* every node at 0 V once the XSPICE checker is in the circuit. XSPICE's own step control stays
* on (trtol 1): with trtol 7 the run stopped at clock edges near 40 and 63 us.
run
* Leave at once, because batch mode would run the analysis a second time at exit
quit
.endc
.end
