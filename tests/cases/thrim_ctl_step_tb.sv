// thrim_ctl RTL with the stimulus of thrim_ctl_step.sp, printing G where the test samples it
`timescale 1ns / 1ps

module thrim_ctl_step_tb;

  logic       CLK = 1'b0;
  logic       RST_N = 1'bx;
  logic [4:0] TRIM = 5'd7;
  logic [4:0] G;

  thrim_ctl dut (.CLK(CLK), .RST_N(RST_N), .TRIM(TRIM), .G(G));

  // Rising edges at 5 ns and every 10 ns after
  initial #5 forever begin
    CLK = 1'b1;
    #5 CLK = 1'b0;
    #5;
  end

  initial begin
    #0.1 RST_N = 1'b0;
    #21.9 RST_N = 1'b1;
  end

  initial #112 TRIM = 5'd8;

  // Samples half a nanosecond before each rising edge
  initial begin
    #4.5;
    repeat (18) begin
      $display("%0.1f %b", $realtime, G);
      #10;
    end
    $finish(0);
  end

endmodule
