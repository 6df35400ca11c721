// readout_ctrl reset test
`timescale 1ns / 1ps

module tb_readout_reset;

  localparam realtime PERIOD = 50.0;

  logic       clk = 1'b0;
  logic       run_clock = 1'b0;
  logic       rst_n;
  logic [1:0] gain_req;
  logic [3:0] trim_req;
  logic       gain0, gain1, trim0, trim1, trim2, trim3, boost;

  // Keep the design's own boost count: the test sets no parameter of the design.
  readout_ctrl dut (.*);

  always #(PERIOD / 2) if (run_clock) clk = ~clk;

  // Note each output pin that is ever unknown
  logic [6:0] unknown = '0;
  int         checks = 0;

  task automatic check(string phase);
    logic [6:0] outputs = {gain1, gain0, trim3, trim2, trim1, trim0, boost};
    checks++;
    for (int i = 0; i < 7; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        if (!unknown[i]) $display("reset test: output %0d unknown %s at %0.1f ns", i, phase, $realtime);
        unknown[i] = 1'b1;
      end
  endtask

  initial begin
    // Assert reset with no clock and unknown requests
    $display("reset test: BOOST_CYCLES = %0d", dut.BOOST_CYCLES);
    $display("reset test: reset at power-up, clock stopped");
    #(1.0);
    rst_n = 1'b0;
    #(1.0);
    check("before the clock starts");

    // Run the clock under reset
    run_clock = 1'b1;
    repeat (4) begin
      @(posedge clk);
      check("under reset");
    end

    // Release with requests applied, and run past the boost
    $display("reset test: release and run %0d cycles", dut.BOOST_CYCLES + 200);
    gain_req = 2'b11;
    trim_req = 4'd5;
    @(negedge clk);
    #(12.0);
    rst_n = 1'b1;
    repeat (dut.BOOST_CYCLES + 200) begin
      @(posedge clk);
      check("after release");
    end

    // Reset again in operation, requests unknown while it is held
    $display("reset test: reset in operation");
    @(negedge clk);
    #(7.0);
    rst_n = 1'b0;
    gain_req = 2'bxx;
    trim_req = 4'bxxxx;
    #(1.0);
    check("at reset in operation");
    repeat (4) begin
      @(posedge clk);
      check("under reset in operation");
    end
    gain_req = 2'b01;
    trim_req = 4'd12;
    @(negedge clk);
    #(30.0);
    rst_n = 1'b1;
    repeat (dut.BOOST_CYCLES + 200) begin
      @(posedge clk);
      check("after the second release");
    end

    $display("reset test: %0d checks", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
