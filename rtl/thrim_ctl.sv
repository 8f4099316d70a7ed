// thrim_ctl: trim word synchroniser and stepper, on the VOUT rail
//
// The TRIM word from the microcontroller is synchronised to CLK, and the applied code walks
// one step per clock period towards it in signed order, so a trim change moves one select
// line at a time. The applied code is held in Gray form in its own flip-flops, which drive G
// through the output multiplexer alone. While reset is asserted, and after its release until
// the synchroniser and the applied code both hold TRIM, G is the Gray code of TRIM itself, so
// a trimmed part keeps its code through reset and the benches that hold reset see operating
// points.

module thrim_ctl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [4:0] TRIM,
    output logic [4:0] G
);

  function automatic logic [4:0] gray(input logic [4:0] pattern);
    return pattern ^ (pattern >> 1);
  endfunction

  function automatic logic [4:0] binary(input logic [4:0] code);
    logic [4:0] pattern;
    pattern[4] = code[4];
    for (int i = 3; i >= 0; i--)
      pattern[i] = pattern[i + 1] ^ code[i];
    return pattern;
  endfunction

  // Reset release
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // TRIM synchroniser
  logic        [4:0] trim_meta;
  logic signed [4:0] trim_sync;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      trim_meta <= '0;
      trim_sync <= '0;
    end else begin
      trim_meta <= TRIM;
      trim_sync <= trim_meta;
    end

  // Stepper
  // The filled chain marks when trim_sync, and then select, hold a real sample of TRIM. Without
  // it the reset values (the middle code) would match at once and end the tracking there.
  (* fsm_encoding = "none" *) logic [4:0] select;
  logic signed [4:0] applied;
  logic        [2:0] filled;
  logic              tracking;

  assign applied = binary(select);

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      select   <= '0;
      filled   <= '0;
      tracking <= 1'b1;
    end else begin
      filled <= {filled[1:0], 1'b1};
      if (tracking) begin
        select <= gray(trim_sync);
        if (filled[2] && select == gray(trim_sync)) tracking <= 1'b0;
      end else if (trim_sync > applied) begin
        select <= gray(applied + 5'sd1);
      end else if (trim_sync < applied) begin
        select <= gray(applied - 5'sd1);
      end
    end

  // Select word
  // One kit multiplexer per line, instantiated so that synthesis cannot merge tracking into the
  // Gray gates. A merged gate network glitched G2 and G1 to 0.9 and 1.0 V at the handover on the
  // transistors; the multiplexer cell holds its output while both inputs are equal.
  logic [4:0] trim_gray;

  assign trim_gray = gray(TRIM);

  for (genvar line = 0; line < 5; line++) begin : output_mux
    sg13g2_mux2_1 select_mux (.X(G[line]), .A0(select[line]), .A1(trim_gray[line]), .S(tracking));
  end

endmodule
