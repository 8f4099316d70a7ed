// Reference model of thrim_ctl, counted in whole trim steps

module thrim_ctl_model (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [4:0] TRIM,
    output logic [4:0] G,
    output logic       stepping
);

  function automatic int step_of(input logic [4:0] bits);
    return bits[4] ? int'(bits) - 32 : int'(bits);
  endfunction

  function automatic logic [4:0] gray_of(input int step);
    logic [4:0] pattern;
    pattern = step[4:0];
    return pattern ^ (pattern >> 1);
  endfunction

  int edges;
  int samples;
  int sample_old, sample_new;
  int applied;
  bit applied_valid;
  bit tracking = 1'b1;

  // Reset
  task automatic clear();
    edges = 0;
    samples = 0;
    applied_valid = 1'b0;
    tracking = 1'b1;
  endtask

  initial clear();
  always @(negedge RST_N) clear();

  // Clock edges after release. The first two release the internal reset, and from the third
  // on TRIM is sampled, so the synchronised word at an edge is the sample of two edges before.
  always @(posedge CLK) begin
    if (RST_N !== 1'b1) begin
      clear();
    end else begin
      edges++;
      if (edges >= 3) begin
        if (samples >= 2) begin
          if (tracking) begin
            if (applied_valid && applied == sample_old) tracking = 1'b0;
            applied = sample_old;
            applied_valid = 1'b1;
          end else if (sample_old > applied) begin
            applied++;
          end else if (sample_old < applied) begin
            applied--;
          end
        end
        sample_old = sample_new;
        sample_new = step_of(TRIM);
        samples++;
      end
    end
  end

  assign G = tracking ? gray_of(step_of(TRIM)) : gray_of(applied);
  assign stepping = !tracking;

endmodule
