// A hand-written netlist in the form of the flow's 6_final.v, for the SPICE generator's tests
module thrim_ctl (CLK,
    RST_N,
    G,
    TRIM);
 input CLK;
 input RST_N;
 output [4:0] G;
 input [4:0] TRIM;

 wire _000_;
 wire net1;
 wire \select[3] ;

 sg13g2_dfrbpq_1 \select[3]$_DFFE_PN0P_  (.RESET_B(RST_N),
    .D(_000_),
    .Q(\select[3] ),
    .CLK(CLK));
 sg13g2_tiehi \reset_sync[0]$_DFF_PN0__2  (.L_HI(net1));
 sg13g2_xor2_1 _101_ (.A(TRIM[4]),
    .B(TRIM[3]),
    .X(_000_));
 sg13g2_mux2_1 _102_ (.A0(\select[3] ),
    .A1(net1),
    .S(TRIM[2]),
    .X(G[3]));
 sg13g2_and4_1 _103_ (.A(TRIM[1]),
    .B(TRIM[0]),
    .C(net1),
    .D(RST_N),
    .X(G[4]));
 sg13g2_buf_1 _104_ (.A(_000_),
    .X(G[2]));
 sg13g2_buf_1 _105_ (.A(_000_),
    .X(G[1]));
 sg13g2_buf_1 _106_ (.A(_000_),
    .X(G[0]));
 sg13g2_inv_1 clkload0 (.A(CLK));
 sg13g2_fill_2 FILLER_0_0 ();
endmodule
