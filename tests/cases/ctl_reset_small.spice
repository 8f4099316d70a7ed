* Two select lines of a small trim logic: input buffers, a Gray XOR, a tracking flop, output muxes and buffers
.subckt thrim_ctl VOUT VSS CLK RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 G4 G3 G2 G1 G0
xin0 t0 TRIM0 VOUT VSS sg13g2_buf_1
xin1 t1 TRIM1 VOUT VSS sg13g2_buf_1
xgray g0n t1 t0 VOUT VSS sg13g2_xor2_1
xrstbuf rst RST_N VOUT VSS sg13g2_buf_1
xsync sync CLK one rst VOUT VSS sg13g2_dfrbpq_1
xone one VOUT VSS sg13g2_tiehi
xtrack trackn open_trackn CLK d sync VOUT VSS sg13g2_dfrbp_1
xtrackinv tracking trackn_q VOUT VSS sg13g2_inv_1
xtrackq trackn_q trackn VOUT VSS sg13g2_buf_1
xsel0 sel0 sel0n CLK d sync VOUT VSS sg13g2_dfrbp_1
xmux0 m0 sel0 g0n tracking VOUT VSS sg13g2_mux2_1
xmux1 m1 sel0n t1 tracking VOUT VSS sg13g2_mux2_1
xout0 G0 m0 VOUT VSS sg13g2_buf_1
xout1 G1 m1 VOUT VSS sg13g2_buf_1
xout2 G2 zero VOUT VSS sg13g2_buf_1
xout3 G3 zero VOUT VSS sg13g2_buf_1
xout4 G4 zero VOUT VSS sg13g2_buf_1
xzero zero VOUT VSS sg13g2_tielo
xnext d m0 sync VOUT VSS sg13g2_and2_1
xclkload open_y CLK VOUT VSS sg13g2_inv_1
xwm0 m0 VSS cparasitic c=1.5f
xwd d VSS cparasitic c=0.7f
xwsel sel0n VSS cparasitic c=0.9f
.ends thrim_ctl
