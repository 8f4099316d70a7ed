Thrim ladder: the VOUT step between neighbouring codes, from the tap fraction at every code
.include spice/thrim_ladder.spice

* VOUT held at 1.2 V; the select lines swing to the clamped rail through 1 kohm, as the level
* shifters drive them
vout vout 0 1.2
vrail rail 0 {min(vdd, 2.7)}
xladder vout 0 fb s4 s3 s2 s1 s0 sb4 sb3 sb2 sb1 sb0 thrim_ladder

* Select word, one 0 or 1 source a line, which the control block sets for each code
vsel4 sel4 0 0
vsel3 sel3 0 0
vsel2 sel2 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
bs4 s4d 0 v=v(rail)*v(sel4)
bs3 s3d 0 v=v(rail)*v(sel3)
bs2 s2d 0 v=v(rail)*v(sel2)
bs1 s1d 0 v=v(rail)*v(sel1)
bs0 s0d 0 v=v(rail)*v(sel0)
bsb4 sb4d 0 v=v(rail)*(1-v(sel4))
bsb3 sb3d 0 v=v(rail)*(1-v(sel3))
bsb2 sb2d 0 v=v(rail)*(1-v(sel2))
bsb1 sb1d 0 v=v(rail)*(1-v(sel1))
bsb0 sb0d 0 v=v(rail)*(1-v(sel0))
rs4 s4d s4 1k
rs3 s3d s3 1k
rs2 s2d s2 1k
rs1 s1d s1 1k
rs0 s0d s0 1k
rsb4 sb4d sb4 1k
rsb3 sb3d sb3 1k
rsb2 sb2d sb2 1k
rsb1 sb1d sb1 1k
rsb0 sb0d sb0 1k

.control
* Gray code of t = -16 to +15 in two's complement, G4 to G0
compose g4 values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose g3 values 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1
compose g2 values 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0
compose g1 values 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0
compose g0 values 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0
let fraction = vector(32)
let k = 0
while k < 32
  let level = g4[k]
  alter vsel4 dc = $&level
  let level = g3[k]
  alter vsel3 dc = $&level
  let level = g2[k]
  alter vsel2 dc = $&level
  let level = g1[k]
  alter vsel1 dc = $&level
  let level = g0[k]
  alter vsel0 dc = $&level
  op
  let fraction[k] = v(fb) / v(vout)
  destroy
  let k = k + 1
end

* VOUT for VREF = 0.6 V is 0.6 / fraction, and each step should be 0.39% of 1.2 V
let worst = 0
let k = 0
while k < 31
  let step = 0.6 / fraction[k + 1] - 0.6 / fraction[k]
  let error = abs(step / (0.0039 * 1.2) - 1)
  if error > worst
    let worst = error
  end
  let k = k + 1
end
let step_error_pct = 100 * worst
print step_error_pct
.endc
.end
