* Thrim gate stress at fast and hot: VIN ramped from 0 in 10 us, EN high, low and high again
.lib cornerMOShv.lib mos_ff
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 105
.include sg13g2_stdcell.spice

* The regulator and its leaf cells, and the node list, both written by tools/stress.py
.include cells.inc
.include save.inc

* Trim logic in its reset view, since RST_N is held low
xdut vin 0 vout vref en trim4 trim3 trim2 trim1 trim0 clk rst_n thrim_held

* Supply and enable; EN follows VIN through its driver's 1 kohm, drops at 45 us and returns at 75 us
vin vin 0 pwl(0 0 10u 3.6)
ven endrive 0 pwl(0 0 10u 3.6 45u 3.6 45.1u 0 75u 0 75.1u 3.6)
ren endrive en 1k

* Reference, trim word and load
vbandgap bandgap 0 0.6
rbandgap bandgap vref 10k
rtrim4 trim4 0 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rclk clk 0 1k
rrst rst_n 0 1k
xcout vout 0 cap_cmim w=800u l=833.3u
rload vout 0 1.2k

.options reltol=1e-4 method=gear
.control
set num_threads=1
set filetype=binary
tran 10n 120u
write stress.raw
.endc
.end
