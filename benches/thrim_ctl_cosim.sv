// thrim_ctl with one input and one output vector, for ngspice's d_cosim
module thrim_ctl_cosim (
    input  logic [6:0] in,
    output logic [4:0] out
);
  thrim_ctl ctl (.CLK(in[6]), .RST_N(in[5]), .TRIM(in[4:0]), .G(out));
endmodule
