Thrim amplifier headroom: the smallest Vds - Vdsat of the amplifier's devices
.include spice/thrim.spice
.include benches/rig.spice
* Trim logic in its reset view (the rig), since the rig holds it in reset
.param iload=1m

vin vin 0 dc {vdd}
xrig vin vout gate gate rig
rload vout 0 {1.2/iload}

.control
op

* Vds above Vdsat: tail, input pair, folding sinks, NMOS cascodes, PMOS mirror and its cascodes
let margin = vector(11)
let margin[0] = abs(@n.xrig.xdut.xcore.xea.xmtail.nsg13_hv_pmos[vds]) - abs(@n.xrig.xdut.xcore.xea.xmtail.nsg13_hv_pmos[vdss])
let margin[1] = abs(@n.xrig.xdut.xcore.xea.xm1.nsg13_hv_pmos[vds]) - abs(@n.xrig.xdut.xcore.xea.xm1.nsg13_hv_pmos[vdss])
let margin[2] = abs(@n.xrig.xdut.xcore.xea.xm2.nsg13_hv_pmos[vds]) - abs(@n.xrig.xdut.xcore.xea.xm2.nsg13_hv_pmos[vdss])
let margin[3] = abs(@n.xrig.xdut.xcore.xea.xmna.nsg13_hv_nmos[vds]) - abs(@n.xrig.xdut.xcore.xea.xmna.nsg13_hv_nmos[vdss])
let margin[4] = abs(@n.xrig.xdut.xcore.xea.xmnb.nsg13_hv_nmos[vds]) - abs(@n.xrig.xdut.xcore.xea.xmnb.nsg13_hv_nmos[vdss])
let margin[5] = abs(@n.xrig.xdut.xcore.xea.xmcna.nsg13_hv_nmos[vds]) - abs(@n.xrig.xdut.xcore.xea.xmcna.nsg13_hv_nmos[vdss])
let margin[6] = abs(@n.xrig.xdut.xcore.xea.xmcnb.nsg13_hv_nmos[vds]) - abs(@n.xrig.xdut.xcore.xea.xmcnb.nsg13_hv_nmos[vdss])
let margin[7] = abs(@n.xrig.xdut.xcore.xea.xmpla.nsg13_hv_pmos[vds]) - abs(@n.xrig.xdut.xcore.xea.xmpla.nsg13_hv_pmos[vdss])
let margin[8] = abs(@n.xrig.xdut.xcore.xea.xmplb.nsg13_hv_pmos[vds]) - abs(@n.xrig.xdut.xcore.xea.xmplb.nsg13_hv_pmos[vdss])
let margin[9] = abs(@n.xrig.xdut.xcore.xea.xmpca.nsg13_hv_pmos[vds]) - abs(@n.xrig.xdut.xcore.xea.xmpca.nsg13_hv_pmos[vdss])
let margin[10] = abs(@n.xrig.xdut.xcore.xea.xmpcb.nsg13_hv_pmos[vds]) - abs(@n.xrig.xdut.xcore.xea.xmpcb.nsg13_hv_pmos[vdss])
let headroom_mv = 1000 * minimum(margin)
let worst = 0
let index = 0
while index < 11
  if margin[index] < margin[worst]
    let worst = index
  end
  let index = index + 1
end
print headroom_mv worst
.endc
.end
