* Two levels of subcircuit, a kit resistor and an sg13_lv device that the stress check skips
.subckt leaf A B C
xmn A B C C sg13_hv_nmos w=1u l=1u
xmp B A inner C sg13_hv_pmos w=1u
+ l=1u
xr inner C C rppd w=0.5u l=1u
.ends leaf

.subckt top IN OUT
xl1 IN OUT 0 leaf
xl2 OUT mid 0 leaf
xlv IN OUT 0 0 sg13_lv_nmos w=1u l=1u
.ends top
