// Column controller
module readout_ctrl #(
    parameter int BOOST_CYCLES = 16384
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] gain_req,
    input  logic [3:0] trim_req,
    output logic       gain0,
    output logic       gain1,
    output logic       trim0,
    output logic       trim1,
    output logic       trim2,
    output logic       trim3,
    output logic       boost
);

  localparam logic [1:0] GAIN_RESET = 2'b00;
  localparam logic [3:0] TRIM_RESET = 4'd8;
  localparam int COUNT_WIDTH = BOOST_CYCLES > 1 ? $clog2(BOOST_CYCLES) : 1;
  localparam logic [COUNT_WIDTH-1:0] BOOST_LOAD = COUNT_WIDTH'(BOOST_CYCLES - 1);

  // Registers run on the falling edge, where the sampler opens, so a code moves just after a sample is held.

  // Release reset synchronously
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Synchronise requests, then keep two more samples
  logic [1:0] gain_meta, gain_sync, gain_prev, gain_prev2;
  logic [3:0] trim_meta, trim_sync, trim_prev, trim_prev2;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      gain_meta  <= GAIN_RESET;
      gain_sync  <= GAIN_RESET;
      gain_prev  <= GAIN_RESET;
      gain_prev2 <= GAIN_RESET;
      trim_meta  <= TRIM_RESET;
      trim_sync  <= TRIM_RESET;
      trim_prev  <= TRIM_RESET;
      trim_prev2 <= TRIM_RESET;
    end else begin
      gain_meta  <= gain_req;
      gain_sync  <= gain_meta;
      gain_prev  <= gain_sync;
      gain_prev2 <= gain_prev;
      trim_meta  <= trim_req;
      trim_sync  <= trim_meta;
      trim_prev  <= trim_sync;
      trim_prev2 <= trim_prev;
    end

  // Take a code once three samples agree
  logic [1:0] gain_code;
  logic [3:0] trim_code;
  logic       gain_stable, trim_stable, gain_take;

  assign gain_stable = (gain_sync == gain_prev) && (gain_prev == gain_prev2);
  assign trim_stable = (trim_sync == trim_prev) && (trim_prev == trim_prev2);
  assign gain_take   = gain_stable && (gain_prev2 != gain_code);

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      gain_code <= GAIN_RESET;
      trim_code <= TRIM_RESET;
    end else begin
      if (gain_take) gain_code <= gain_prev2;
      if (trim_stable) trim_code <= trim_prev2;
    end

  // Count the boost after reset and after each gain change
  logic [COUNT_WIDTH-1:0] boost_left;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      boost_left <= BOOST_LOAD;
      boost      <= 1'b1;
    end else if (gain_take) begin
      boost_left <= BOOST_LOAD;
      boost      <= 1'b1;
    end else if (boost_left != '0) begin
      boost_left <= boost_left - 1'b1;
    end else begin
      boost <= 1'b0;
    end

  assign {gain1, gain0} = gain_code;
  assign {trim3, trim2, trim1, trim0} = trim_code;

endmodule
