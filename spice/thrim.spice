* thrim: top level of the regulator macro
.subckt thrim VIN VSS VOUT VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK RST_N
xctl VOUT VSS CLK RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 g4 g3 g2 g1 g0 thrim_ctl
xblocks VIN VSS VOUT VREF EN g4 g3 g2 g1 g0 gate gate thrim_blocks
.ends thrim

* The analog cells and their wiring, selected by the trim logic's G4..G0; the loop-gain bench opens
* the gate net between GATE_EA and GATE
.subckt thrim_blocks VIN VSS VOUT VREF EN G4 G3 G2 G1 G0 GATE_EA GATE

xtrim VIN VSS VREF EN G4 G3 G2 G1 G0 rail ena enb s4 s3 s2 s1 s0 sb4 sb3 sb2 sb1 sb0 thrim_trim
xcore VIN VSS VREF fb VOUT GATE_EA sense rail ena enb pub thrim_core
xpass VIN VSS VOUT GATE sense pub thrim_pass
xladder VOUT VSS fb s4 s3 s2 s1 s0 sb4 sb3 sb2 sb1 sb0 thrim_ladder

* Estimated wire loads between the cells
xwgate GATE VSS cparasitic c=150f
xwsense sense VSS cparasitic c=30f
xwfb fb VSS cparasitic c=40f
xwpub pub VSS cparasitic c=30f
xwvout VOUT VSS cparasitic c=300f
xwvref VREF VSS cparasitic c=40f
xwena ena VSS cparasitic c=30f
xwenb enb VSS cparasitic c=30f
xwrail rail VSS cparasitic c=50f
xws4 s4 VSS cparasitic c=30f
xws3 s3 VSS cparasitic c=30f
xws2 s2 VSS cparasitic c=30f
xws1 s1 VSS cparasitic c=30f
xws0 s0 VSS cparasitic c=30f
xwsb4 sb4 VSS cparasitic c=30f
xwsb3 sb3 VSS cparasitic c=30f
xwsb2 sb2 VSS cparasitic c=30f
xwsb1 sb1 VSS cparasitic c=30f
xwsb0 sb0 VSS cparasitic c=30f
xwg4 G4 VSS cparasitic c=10f
xwg3 G3 VSS cparasitic c=10f
xwg2 G2 VSS cparasitic c=10f
xwg1 G1 VSS cparasitic c=10f
xwg0 G0 VSS cparasitic c=10f
.ends thrim_blocks
