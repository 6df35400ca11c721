// readout_ctrl self-checking bench
`timescale 1ns / 1ps

module tb_readout_ctrl;

  parameter int BOOST_CYCLES = 24;
  parameter int SEED = 7;

  localparam realtime PERIOD = 50.0;

  logic       clk = 1'b1;
  logic       rst_n;
  logic [1:0] gain_req = 2'b00;
  logic [3:0] trim_req = 4'd8;
  logic       gain0, gain1, trim0, trim1, trim2, trim3, boost;

  readout_ctrl #(.BOOST_CYCLES(BOOST_CYCLES)) dut (.*);

  // Track while high, falling edges at 25 ns + k * 50 ns
  always #(PERIOD / 2) clk = ~clk;

  // Model the expected outputs
  // A code is taken two falling edges after the third of three equal samples of its request
  // (the synchroniser's delay). Boost stays high for BOOST_CYCLES periods counted from the
  // edge that releases reset or changes the gain.
  int         edge_count;
  int         release_edges;
  logic [1:0] gain_log[$];
  logic [3:0] trim_log[$];
  logic [1:0] model_gain;
  logic [3:0] model_trim;
  int         boost_end;

  function automatic logic [1:0] gain_sample(int k);
    return (k < 1) ? 2'b00 : gain_log[k - 1];
  endfunction

  function automatic logic [3:0] trim_sample(int k);
    return (k < 1) ? 4'd8 : trim_log[k - 1];
  endfunction

  task automatic model_reset();
    edge_count    = 0;
    release_edges = 0;
    gain_log.delete();
    trim_log.delete();
    model_gain = 2'b00;
    model_trim = 4'd8;
    boost_end  = BOOST_CYCLES;
  endtask

  initial model_reset();
  always @(negedge rst_n) model_reset();

  // Count the cases the bench must reach
  int transitions[4][4];
  int trim_changes, gain_changes_in_boost, trim_changes_in_boost;
  int changes_in_track;

  always @(negedge clk) begin
    if (rst_n && release_edges < 2) begin
      release_edges++;
    end else if (rst_n) begin
      logic [1:0] g;
      logic [3:0] t;
      edge_count++;
      gain_log.push_back(gain_req);
      trim_log.push_back(trim_req);
      g = gain_sample(edge_count - 4);
      t = trim_sample(edge_count - 4);

      if (g == gain_sample(edge_count - 3) && g == gain_sample(edge_count - 2) && g != model_gain) begin
        transitions[model_gain][g]++;
        if (edge_count < boost_end) gain_changes_in_boost++;
        model_gain = g;
        boost_end  = edge_count + BOOST_CYCLES;
      end

      if (t == trim_sample(edge_count - 3) && t == trim_sample(edge_count - 2) && t != model_trim) begin
        trim_changes++;
        if (edge_count < boost_end) trim_changes_in_boost++;
        model_trim = t;
      end
    end
  end

  // Compare in the middle of every track phase
  int failures = 0;
  int checks = 0;

  task automatic fail(string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  always @(posedge clk) begin
    logic model_boost;
    model_boost = (edge_count < boost_end);
    checks++;
    if ({gain1, gain0} !== model_gain)
      fail($sformatf("gain %b, model %b", {gain1, gain0}, model_gain));
    if ({trim3, trim2, trim1, trim0} !== model_trim)
      fail($sformatf("trim %0d, model %0d", {trim3, trim2, trim1, trim0}, model_trim));
    if (boost !== model_boost)
      fail($sformatf("boost %b, model %b", boost, model_boost));
  end

  // Check that outputs move only at a falling edge or at reset
  realtime last_fall = -1.0;
  always @(negedge clk) last_fall = $realtime;

  always @(gain0, gain1, trim0, trim1, trim2, trim3, boost)
    if ($realtime > 0 && rst_n && $realtime != last_fall)
      fail("output changed away from a falling edge");

  // Drive requests at a set time after a falling edge
  task automatic wait_cycles(int n);
    repeat (n) @(negedge clk);
  endtask

  task automatic at_offset(real offset);
    @(negedge clk);
    #(offset);
  endtask

  task automatic request(logic [1:0] gain, logic [3:0] trim, real offset);
    at_offset(offset);
    if (clk) changes_in_track++;
    gain_req = gain;
    trim_req = trim;
  endtask

  task automatic wait_boost();
    int n = 0;
    while (boost !== 1'b0 && n < 4 * BOOST_CYCLES + 20) begin
      @(negedge clk);
      n++;
    end
    wait_cycles(2);
  endtask

  task automatic reset_pulse(real offset);
    at_offset(offset);
    rst_n = 1'b0;
    wait_cycles(3);
    #(offset);
    rst_n = 1'b1;
  endtask

  // Move one code away for one or two samples, which must not be taken
  task automatic gain_glitch(logic [1:0] excursion, int cycles, real offset);
    logic [1:0] keep = gain_req;
    request(excursion, trim_req, offset);
    wait_cycles(cycles);
    #(1.0);
    gain_req = keep;
  endtask

  task automatic trim_glitch(logic [3:0] excursion, int cycles, real offset);
    logic [3:0] keep = trim_req;
    request(gain_req, excursion, offset);
    wait_cycles(cycles);
    #(1.0);
    trim_req = keep;
  endtask

  // Run the cases
  logic [1:0] order[13] = '{0, 1, 2, 3, 0, 2, 1, 3, 2, 0, 3, 1, 0};
  real offsets[5] = '{3.0, 12.0, 24.0, 30.0, 48.0};
  integer seed;

  initial begin
    $display("logic bench: BOOST_CYCLES = %0d", BOOST_CYCLES);

    // Reset from power-up, before any clock edge
    #(1.0);
    rst_n = 1'b0;
    #(6.0);
    if ({gain1, gain0, trim3, trim2, trim1, trim0, boost} !== 7'b00_1000_1)
      fail("reset values before the first clock edge");
    wait_cycles(3);
    #(11.0);
    rst_n = 1'b1;
    wait_boost();

    // Step through every gain transition, requests landing in hold and track phases
    $display("logic bench: twelve gain transitions");
    for (int i = 1; i < 13; i++) begin
      request(order[i], trim_req, offsets[i % 5]);
      wait_boost();
    end

    // Step the trim, all bits at once and skewed
    $display("logic bench: trim changes");
    request(gain_req, 4'd7, 3.0);
    wait_cycles(6);
    request(gain_req, 4'd15, 30.0);
    wait_cycles(6);
    request(gain_req, 4'd0, 47.0);
    wait_cycles(6);
    at_offset(5.0);
    trim_req[0] = 1'b1;
    #(PERIOD);
    trim_req[3] = 1'b1;
    wait_cycles(8);
    request(gain_req, 4'd8, 26.0);
    wait_cycles(8);

    // Move bits again before two stable cycles
    $display("logic bench: short excursions");
    gain_glitch(2'b11, 1, 4.0);
    wait_cycles(8);
    gain_glitch(2'b10, 2, 33.0);
    wait_cycles(8);
    trim_glitch(4'd3, 1, 40.0);
    wait_cycles(8);
    trim_glitch(4'd12, 2, 20.0);
    wait_cycles(8);

    // Change two gain bits a cycle and two cycles apart
    at_offset(10.0);
    gain_req[1] = 1'b1;
    #(PERIOD);
    gain_req[0] = 1'b1;
    wait_boost();
    at_offset(28.0);
    gain_req[0] = 1'b0;
    #(2 * PERIOD);
    gain_req[1] = 1'b0;
    wait_boost();

    // Request during boost
    $display("logic bench: requests during boost");
    request(2'b01, trim_req, 6.0);
    wait_cycles(BOOST_CYCLES / 2);
    request(2'b01, 4'd11, 31.0);
    wait_cycles(8);
    request(2'b11, trim_req, 44.0);
    wait_cycles(BOOST_CYCLES - 3);
    request(2'b10, trim_req, 9.0);
    wait_boost();

    // Reset in operation, with a request pending at release
    $display("logic bench: reset in operation");
    request(2'b11, 4'd2, 15.0);
    wait_cycles(2);
    reset_pulse(18.0);
    wait_boost();
    request(2'b00, 4'd8, 15.0);
    wait_boost();

    // Draw seeded random requests
    $display("logic bench: random requests, seed %0d", SEED);
    seed = SEED;
    for (int i = 0; i < 400; i++) begin
      int unsigned hold, gain, trim, offset;
      hold   = $unsigned($random(seed)) % 6;
      gain   = $unsigned($random(seed)) % 4;
      trim   = $unsigned($random(seed)) % 16;
      offset = 1 + $unsigned($random(seed)) % 48;
      request(2'(gain), 4'(trim), offset);
      wait_cycles(hold);
    end
    wait_boost();

    // Check coverage
    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++)
        if (from != to && transitions[from][to] == 0)
          fail($sformatf("gain transition %0d to %0d never exercised", from, to));
    if (trim_changes < 5) fail("too few trim changes");
    if (gain_changes_in_boost < 2) fail("no gain change taken during boost");
    if (trim_changes_in_boost < 1) fail("no trim change taken during boost");
    if (changes_in_track < 3) fail("no request arrived during a track phase");
    if (checks < 1000) fail("too few checks");

    $display("logic bench: %0d checks, %0d trim changes, %0d gain and %0d trim changes in boost",
             checks, trim_changes, gain_changes_in_boost, trim_changes_in_boost);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a hung bench
  initial begin
    #(PERIOD * (200_000 + 60 * BOOST_CYCLES));
    $display("logic bench: timed out");
    $fatal(1);
  end

endmodule
