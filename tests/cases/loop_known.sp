Two-pole loop with a known return ratio, broken between two loaded nodes
* T(s) = gm1 gm2 Z1 (Z2 || Zb): gm1 = 2 uS, R1 = 1 Mohm, C1 = 10 pF, gm2 = 1 mS, R2 = Rb = 100 kohm, C2 = Cb = 1 pF
g1 0 n1 gate 0 2u
r1 n1 0 1meg
c1 n1 0 10p
g2 gate_ea 0 n1 0 1m
r2 gate_ea 0 100k
c2 gate_ea 0 1p
rb gate 0 100k
cb gate 0 1p

vprobe gate gate_ea dc 0 ac 1
iprobe 0 gate dc 0 ac 0

.control
ac dec 40 10 1g
let v_ea = v(gate_ea)
let v_gate = v(gate)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 1g
let i_probe = i(vprobe)
wrdata loop_known.txt real(ac1.v_ea) imag(ac1.v_ea) real(ac1.v_gate) imag(ac1.v_gate) real(i_probe) imag(i_probe)
.endc
.end
