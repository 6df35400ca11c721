// readout_ctrl for ngspice's d_cosim
`timescale 1ns / 1ps

// Scalar pins, because the co-simulation bridge maps one bit a port.
module ctrl_cosim (
    input  logic rst_n,
    input  logic gain_req0,
    input  logic gain_req1,
    input  logic trim_req0,
    input  logic trim_req1,
    input  logic trim_req2,
    input  logic trim_req3,
    output logic gain0,
    output logic gain1,
    output logic trim0,
    output logic trim1,
    output logic trim2,
    output logic trim3,
    output logic boost
);

  // Run the 20 MHz clock here, because a clock from ngspice costs a bridge event and a short
  // time step at every edge, ten times the record's CPU time.
  logic clk = 1'b0;

  always #25 clk = ~clk;

  readout_ctrl ctrl (
      .clk,
      .rst_n,
      .gain_req({gain_req1, gain_req0}),
      .trim_req({trim_req3, trim_req2, trim_req1, trim_req0}),
      .gain0,
      .gain1,
      .trim0,
      .trim1,
      .trim2,
      .trim3,
      .boost
  );

endmodule
