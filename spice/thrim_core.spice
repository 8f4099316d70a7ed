* thrim_core: bias and error amplifier, the drawn core
.subckt thrim_core VIN VSS VREF FB VOUT GATE SENSE RAIL ENA ENB PUB

* The sense replica's current joins the static current in the amplifier's bias diode
xbias VIN VSS VREF RAIL ENA ENB SENSE vcn vcp ss PUB thrim_bias
xea VIN VSS VREF FB ss VOUT GATE SENSE vcn vcp thrim_ea
.ends thrim_core
