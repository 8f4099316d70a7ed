* thrim_code: TRIM word to Gray select word, on the VOUT rail
.subckt thrim_code VOUT VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 G4 G3 G2 G1 G0

* Gray code of the two's complement pattern, so t = 0 is all zeros and one step of t moves one line
xbuf4 G4 TRIM4 VOUT VSS sg13g2_buf_1
xxor3 G3 TRIM4 TRIM3 VOUT VSS sg13g2_xor2_1
xxor2 G2 TRIM3 TRIM2 VOUT VSS sg13g2_xor2_1
xxor1 G1 TRIM2 TRIM1 VOUT VSS sg13g2_xor2_1
xxor0 G0 TRIM1 TRIM0 VOUT VSS sg13g2_xor2_1

.ends thrim_code
