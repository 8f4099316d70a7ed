* Bench rig: the regulator with its reference, enable, trim, trim logic inputs and output capacitor
* Decks name it xrig and its nets vin, vout and gate; a deck that does not open the loop ties GATE_EA to gate.
.subckt rig VIN VOUT GATE_EA GATE
xdut VIN 0 VOUT vref en g4 g3 g2 g1 g0 GATE_EA GATE thrim_blocks

* The trim logic's reset view: the rig holds it in reset with its clock stopped, and only the
* cells that drive G4..G0 then act (the routed netlist's Newton iterations cost five times as much)
xctl VOUT 0 clk rst_n trim4 trim3 trim2 trim1 trim0 g4 g3 g2 g1 g0 thrim_ctl_reset

* Bandgap through 10 kohm, EN tied to VIN, TRIM low through the driver's 1 kohm
vbandgap bandgap 0 {vref}
rbandgap bandgap vref 10k
ren VIN en 1k
rtrim4 trim4 0 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* Trim logic held in reset with its clock stopped, so its select word follows TRIM
rclk clk 0 1k
rrst rst_n 0 1k

* Core decoupling, 1 nF of cap_cmim
xcout VOUT 0 cap_cmim w=800u l=833.3u
.ends rig

* Operating-point hints for the bistable nodes (bias, ready latch, soft-start, rail reference), so Newton finds the running state.
* The core's inner nets carry the extracted netlist's flat names (xbias/pb becomes xbias_pb), since thrim_core is simulated
* from its layout; a --schematic run of a deck that includes this rig needs the dotted names back.
.nodeset v(xrig.xdut.xcore.xbias_pb)={vdd-0.8} v(xrig.xdut.xcore.xbias_st)=0.05 v(xrig.xdut.xcore.xbias_rne)={vdd-1.3}
+ v(xrig.xdut.xcore.xbias_rdb)=0 v(xrig.xdut.xcore.xbias_run)={min(vdd,3)} v(xrig.xdut.xcore.xbias_hold)=0
+ v(xrig.xdut.xcore.ss)={min(vdd,3)} v(xrig.xdut.pub)={vdd} v(xrig.xdut.fb)=0.6 v(vout)=1.2
+ v(gate)={vdd-0.7} v(xrig.xdut.xcore.xea_fa)=0.25 v(xrig.xdut.xcore.xea_fbo)=0.25
+ v(xrig.xdut.xcore.xea_tail)=1.25 v(xrig.xdut.rail)={min(vdd,2.7)} v(xrig.xdut.xtrim.nb)=0.6
+ v(xrig.xdut.xtrim.pb)={min(vdd,2.7)-0.85} v(xrig.xdut.xtrim.pg)={vdd-0.6} v(xrig.xdut.xtrim.st)=0
+ v(xrig.xdut.xtrim.dn)={min(vdd,2.7)/2} v(xrig.xdut.xtrim.y)={vdd-0.76}
