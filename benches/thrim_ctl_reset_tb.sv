// Power-up of thrim_ctl from unknown inputs: outputs left unknown after reset
`timescale 1ns / 1ps

module thrim_ctl_reset_tb;

  localparam real PERIOD = 20.0;
  localparam logic [4:0] TRIM_WORD = 5'b00111;

  // Two copies: one whose clock stays unknown through reset, one clocked from power-up
  logic       CLK_STILL = 1'bx, CLK_RUNNING = 1'bx;
  logic       RST_N = 1'bx;
  logic [4:0] TRIM = 5'bx;
  logic [4:0] G_STILL, G_RUNNING;
  bit         still_on, running_on;

  thrim_ctl dut_still (.CLK(CLK_STILL), .RST_N(RST_N), .TRIM(TRIM), .G(G_STILL));
  thrim_ctl dut_running (.CLK(CLK_RUNNING), .RST_N(RST_N), .TRIM(TRIM), .G(G_RUNNING));

  always #(PERIOD / 2) begin
    if (still_on) CLK_STILL = (CLK_STILL === 1'b1) ? 1'b0 : 1'b1;
    if (running_on) CLK_RUNNING = (CLK_RUNNING === 1'b1) ? 1'b0 : 1'b1;
  end

  int unknown_outputs;
  int checks;

  task automatic count(input string where);
    for (int i = 0; i < 5; i++) begin
      checks += 2;
      if ($isunknown(G_STILL[i])) begin
        unknown_outputs++;
        $display("unknown at %0.1f ns (%s): G_STILL[%0d] = %b", $realtime, where, i, G_STILL[i]);
      end
      if ($isunknown(G_RUNNING[i])) begin
        unknown_outputs++;
        $display("unknown at %0.1f ns (%s): G_RUNNING[%0d] = %b", $realtime, where, i, G_RUNNING[i]);
      end
    end
  endtask

  initial begin
    // Power-up: every input unknown, one clock already toggling
    #55.5 running_on = 1'b1;
    #100;

    // Reset asserted, then TRIM driven while the first clock is still unknown
    RST_N = 1'b0;
    #40 TRIM = TRIM_WORD;
    #40 count("reset, TRIM known");

    // Both clocks running in reset
    still_on = 1'b1;
    #(5 * PERIOD) count("reset, clocked");

    // Release, then a trim change that the stepper carries out
    RST_N = 1'b1;
    repeat (20) begin
      #(PERIOD) count("after release");
    end
    TRIM = 5'b11000;
    repeat (40) begin
      #(PERIOD) count("stepping");
    end

    if (G_STILL !== 5'b10100 || G_RUNNING !== 5'b10100)
      $fatal(1, "thrim_ctl_reset_tb: the stepper did not reach the new code (G %b and %b)", G_STILL, G_RUNNING);
    $display("thrim_ctl_reset_tb: %0d output checks", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
