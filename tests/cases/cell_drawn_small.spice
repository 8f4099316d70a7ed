* Hand-written cells for the tests of flow/cell_capacitance.py: a two-input NAND with an inner stack node and
* a buffer, each once as the kit's SPICE writes it and once as Magic writes a layout (other node names, fingers)

.subckt kit_nand2 Y A B VDD VSS
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends kit_nand2

.subckt drawn_nand2 A VDD Y B VSS
X0 VDD B Y VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u
X1 a_150_74# B VSS VSS sg13_lv_nmos ad=88.8f pd=0.98u as=0.2516p ps=2.16u w=0.74u l=0.13u
X2 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u
X3 Y A a_150_74# VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=88.8f ps=0.98u w=0.74u l=0.13u
C0 a_150_74# Y 0.0046f
C1 a_150_74# B 0.0043f
C2 Y VSS 0.2f
C3 a_150_74# VSS 0.0076f
.ends

.subckt kit_buf Y A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN1 Y net1 VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP1 Y net1 VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=1
.ends kit_buf

.subckt drawn_buf Y A VDD VSS
X0 a_1_9# A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X1 Y a_1_9# VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X2 VSS a_1_9# Y VSS sg13_lv_nmos w=0.74u l=0.13u
X3 a_1_9# A VDD VDD sg13_lv_pmos w=1u l=0.13u
X4 Y a_1_9# VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X5 VDD a_1_9# Y VDD sg13_lv_pmos w=1.12u l=0.13u
C0 a_1_9# VDD 0.5f
C1 a_1_9# A 0.25f
C2 a_1_9# Y 0.2f
C3 VSS a_1_9# 0.75f
.ends
