* thrim_held: the macro's top level with the trim logic's reset view, for benches that hold RST_N low
* Its wiring and instance names follow thrim in spice/thrim.spice, which benches include beside it.
.subckt thrim_held VIN VSS VOUT VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK RST_N
xctl VOUT VSS CLK RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 g4 g3 g2 g1 g0 thrim_ctl_reset
xblocks VIN VSS VOUT VREF EN g4 g3 g2 g1 g0 gate gate thrim_blocks
.ends thrim_held
