* thrim_load: clocked sg13g2 logic on VOUT with a digital self-check (ports VOUT VSS CLK RST_N ERR)
.subckt thrim_load VOUT VSS CLK RST_N ERR

* Clock tree, half of its wire charged on each clock edge to halve the charge per edge
xckbuf ckd CLK VOUT VSS sg13g2_buf_2
xckrise ckr CLK VOUT VSS sg13g2_buf_8
xwckrise ckr VSS cparasitic c=8.5p
xckfall ckf CLK VOUT VSS sg13g2_inv_8
xwckfall ckf VSS cparasitic c=8.5p

* Three-bit LFSR, x^3 + x^2 + 1 with XNOR feedback, so reset (all zeros) is on the 7-state cycle
xfb d0 q2 q1 VOUT VSS sg13g2_xnor2_1
xq0 q0 qn0 ckd d0 RST_N VOUT VSS sg13g2_dfrbp_1
xq1 q1 qn1 ckd q0 RST_N VOUT VSS sg13g2_dfrbp_1
xq2 q2 qn2 ckd q1 RST_N VOUT VSS sg13g2_dfrbp_1
xwq0 q0 VSS cparasitic c=20f
xwq1 q1 VSS cparasitic c=20f
xwq2 q2 VSS cparasitic c=20f

* Checker in XSPICE digital: bench equipment that adds no transistors and draws nothing from VOUT.
* It samples the state on the falling clock edge, predicts the next state, and compares it
* with the state after the following rising edge. ERR is 1 V for one period per wrong step,
* and an unknown level counts as wrong.
asense [q0 q1 q2 CLK RST_N] [s0 s1 s2 sclk srst] thrim_load_sense
aclkn sclk sclkn thrim_load_inv
arst srst sclr thrim_load_inv
ac0 s0 sclkn null sclr c0 cn0 thrim_load_flop
ac1 s1 sclkn null sclr c1 cn1 thrim_load_flop
ac2 s2 sclkn null sclr c2 cn2 thrim_load_flop
ap0 [c2 c1] p0 thrim_load_xnor

* Compare
am0 [s0 p0] m0 thrim_load_xor
am1 [s1 c0] m1 thrim_load_xor
am2 [s2 c1] m2 thrim_load_xor
aany [m0 m1 m2] any thrim_load_or
aerr any sclkn null sclr err errn thrim_load_flop
aflag [err] [ERR] thrim_load_flag

.model thrim_load_sense adc_bridge(in_low=0.5 in_high=0.7 rise_delay=50p fall_delay=50p)
.model thrim_load_inv d_inverter(rise_delay=50p fall_delay=50p)
.model thrim_load_xor d_xor(rise_delay=50p fall_delay=50p)
.model thrim_load_xnor d_xnor(rise_delay=50p fall_delay=50p)
.model thrim_load_or d_or(rise_delay=50p fall_delay=50p)
.model thrim_load_flop d_dff(clk_delay=50p reset_delay=50p ic=0)
.model thrim_load_flag dac_bridge(out_low=0 out_high=1 out_undef=1 t_rise=100p t_fall=100p)
.ends thrim_load
