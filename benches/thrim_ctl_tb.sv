// Self-checking testbench of thrim_ctl against its reference model
`timescale 1ns / 1ps

module thrim_ctl_tb;

  localparam real PERIOD = 20.0;
  localparam int SEED = 20240611;
  localparam int RANDOM_EVENTS = 2000;
  localparam int REPORTED = 20;

  logic       CLK = 1'b0;
  logic       RST_N;
  logic [4:0] TRIM = 5'd0;
  logic [4:0] G, model_G;
  logic       model_stepping;
  bit         clock_on = 1'b1;

  thrim_ctl dut (.CLK(CLK), .RST_N(RST_N), .TRIM(TRIM), .G(G));
  thrim_ctl_model model (.CLK(CLK), .RST_N(RST_N), .TRIM(TRIM), .G(model_G), .stepping(model_stepping));

  // Clock edges fall on multiples of 10 ns and no input changes at one, so the testbench never
  // races the design. Most changes land 0.2 to 0.8 ns past a whole nanosecond.
  always #(PERIOD / 2) if (clock_on) CLK = ~CLK;

  int seed = SEED;
  int failures;
  int checks;
  int releases;
  int handovers;
  int single_moves;
  int unknown_trims;
  int release_codes[9] = '{7, -16, 15, -1, 1, -8, 11, 0, -5};

  function automatic logic [4:0] gray_of(input int step);
    logic [4:0] pattern;
    pattern = step[4:0];
    return pattern ^ (pattern >> 1);
  endfunction

  function automatic int uniform(input int low, input int high);
    return low + int'({$random(seed)} % (high - low + 1));
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORTED) $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  task automatic check(input string where);
    checks++;
    if (G !== model_G) fail($sformatf("%s: G %b, model %b", where, G, model_G));
  endtask

  // Waits whole nanoseconds, then lands on a random phase between 0.2 and 0.8 ns past one
  task automatic pause(input int ns);
    real phase;
    phase = $realtime - $floor($realtime);
    #(ns + uniform(200, 800) / 1000.0 - phase);
  endtask

  task automatic cycles(input int count);
    pause(count * 20 + uniform(0, 19));
  endtask

  task automatic set_trim(input int step);
    TRIM = step[4:0];
    #0.1 check("after TRIM change");
  endtask

  task automatic set_reset(input logic level);
    RST_N = level;
    if (level) releases++;
    #0.1 check("after RST_N change");
  endtask

  // Every cycle, mid-period
  always @(negedge CLK) check("cycle");

  // One select line per period while stepping
  logic [4:0] last_G;
  int         moves;
  bit         stepping_period;

  always @(G) begin
    if (!$isunknown(last_G) && !$isunknown(G)) moves += $countones(G ^ last_G);
    last_G = G;
  end

  always @(negedge CLK) begin
    if (stepping_period && model_stepping && RST_N === 1'b1) begin
      if (moves > 1) fail($sformatf("G moved %0d lines in one period", moves));
      if (moves == 1) single_moves++;
    end
    moves = 0;
    stepping_period = model_stepping && RST_N === 1'b1;
  end

  always @(negedge RST_N) stepping_period = 1'b0;
  always @(negedge model.tracking) handovers++;

  // Release at a code, TRIM held: G must stay on that code's select word
  task automatic release_at(input int step);
    set_reset(1'b0);
    pause(uniform(5, 30));
    set_trim(step);
    cycles(uniform(1, 3));
    set_reset(1'b1);
    for (int i = 0; i < 12; i++) begin
      @(negedge CLK);
      if (G !== gray_of(step)) fail($sformatf("release at %0d: G %b, expected %b", step, G, gray_of(step)));
    end
    pause(uniform(1, 15));
  endtask

  // Move to a code and let the stepper arrive
  task automatic move_to(input int step);
    set_trim(step);
    cycles(36);
    if (G !== gray_of(step)) fail($sformatf("stepper did not reach %0d: G %b", step, G));
  endtask

  initial begin
    $display("thrim_ctl_tb: random TRIM sequence from seed %0d", SEED);

    // Reset held, clock running, then stopped: G follows TRIM without a clock
    #0.5 set_reset(1'b0);
    pause(3);
    for (int step = -16; step <= 15; step++) begin
      set_trim(step);
      pause(uniform(3, 25));
    end
    @(negedge CLK);
    clock_on = 1'b0;
    for (int step = 15; step >= -16; step -= 3) begin
      set_trim(step);
      pause(uniform(3, 25));
    end
    set_reset(1'b1);
    pause(50);
    set_trim(9);
    pause(50);
    set_reset(1'b0);
    clock_on = 1'b1;
    pause(40);

    // Releases at nonzero codes
    foreach (release_codes[i]) release_at(release_codes[i]);

    // One step, then many, across both ends of the range
    move_to(-4);
    move_to(-3);
    move_to(-4);
    move_to(-1);
    move_to(0);
    move_to(-16);
    move_to(15);
    move_to(-16);
    move_to(2);

    // Changes during a step
    set_trim(12);
    cycles(4);
    set_trim(-6);
    cycles(3);
    pause(7);
    set_trim(-7);
    cycles(1);
    set_trim(3);
    cycles(30);

    // TRIM changes before the stepper has taken over
    set_reset(1'b0);
    set_trim(5);
    cycles(2);
    set_reset(1'b1);
    cycles(1);
    set_trim(-9);
    cycles(30);
    set_reset(1'b0);
    cycles(1);
    set_reset(1'b1);
    cycles(3);
    set_trim(13);
    cycles(40);

    // Reset asserted mid-step
    move_to(-16);
    set_trim(15);
    cycles(10);
    set_reset(1'b0);
    pause(uniform(3, 30));
    set_trim(-3);
    cycles(2);
    set_trim(4);
    cycles(1);
    set_reset(1'b1);
    set_trim(-12);
    cycles(8);
    set_reset(1'b0);
    cycles(1);
    set_reset(1'b1);
    cycles(40);

    // TRIM unknown between edges during a move. G must not depend on TRIM while stepping, which
    // on a gate-level netlist also shows a select line that would glitch on a TRIM change.
    move_to(-10);
    set_trim(10);
    cycles(3);
    for (int bit_index = 0; bit_index < 5; bit_index++) begin
      logic saved;
      @(posedge CLK);
      saved = TRIM[bit_index];
      #3 TRIM[bit_index] = 1'bx;
      #4 if (!model_stepping) fail("TRIM made unknown outside stepping");
      check("TRIM bit unknown");
      TRIM[bit_index] = saved;
      unknown_trims++;
    end
    cycles(30);

    // Random sequence, asynchronous to CLK
    for (int event_index = 0; event_index < RANDOM_EVENTS; event_index++) begin
      int choice, current;
      choice = uniform(0, 99);
      current = TRIM[4] ? int'(TRIM) - 32 : int'(TRIM);
      if (choice < 55) begin
        set_trim(uniform(-16, 15));
      end else if (choice < 85) begin
        set_trim(current + (uniform(0, 1) ? 1 : -1));
      end else begin
        set_reset(1'b0);
        pause(uniform(1, 60));
        if (uniform(0, 1)) set_trim(uniform(-16, 15));
        pause(uniform(1, 60));
        set_reset(1'b1);
      end
      if (uniform(0, 3) == 0) pause(uniform(1, 1000));
      else pause(uniform(1, 80));
    end
    cycles(40);

    // A bench that never reached the stepper proves nothing
    if (handovers < 20 || unknown_trims != 5 || single_moves < 200 || checks < 1000)
      $fatal(1, "thrim_ctl_tb: coverage too low (%0d releases, %0d handovers, %0d one-line moves, %0d checks)",
             releases, handovers, single_moves, checks);
    $display("thrim_ctl_tb: %0d checks, %0d releases, %0d handovers, %0d one-line moves",
             checks, releases, handovers, single_moves);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #5ms;
    $fatal(1, "thrim_ctl_tb: time-out");
  end

endmodule
