Thrim loop gain, Tian's two injections at the gate ahead of the pass and sense gates
.include spice/thrim.spice
.include benches/rig.spice
* Trim logic in its reset view (the rig), since the rig holds it in reset
.param iload=1m
.option klu

vin vin 0 {vdd}
xrig vin vout gate_ea gate rig
* The core is a resistive load: a clocked CMOS core draws C*V*f, which is iload at 1.2 V
rload vout 0 {1.2/iload}

* Probe: 0 V in series from the amplifier's side to the gate, and a current into the gate
vprobe gate gate_ea dc 0 ac 1
iprobe 0 gate dc 0 ac 0
.nodeset v(gate_ea)={vdd-0.7}

.control
save v(gate) v(gate_ea) i(vprobe) v(xrig.xdut.fb)
ac dec 20 1m 1g
let v_ea = v(gate_ea)
let v_gate = v(gate)
let v_fb = v(xrig.xdut.fb)
alter vprobe ac = 0
alter iprobe ac = 1

* ngspice powers the regulator up again for this second analysis
ac dec 20 1m 1g
let i_probe = i(vprobe)
wrdata loop.txt real(ac1.v_ea) imag(ac1.v_ea) real(ac1.v_gate) imag(ac1.v_gate) real(ac1.v_fb) imag(ac1.v_fb) real(i_probe) imag(i_probe)
.endc
.end
