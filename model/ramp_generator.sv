// ============================================================================
// ramp_generator.sv      shared single-slope ramp
// ============================================================================

`timescale 1ns / 1ps

module ramp_generator (
  input  logic clk,
  input  logic clamp,
  input  logic probe,
  input  logic convert,
  output real  ramp
);

  // The probe stands 12 codes beyond the 512 mV full scale.
  localparam real REST_V       = 0.9;
  localparam real PEDESTAL_V   = 0.010;
  localparam real PROBE_V      = 0.518;
  localparam real STEP_V       = 0.0005;
  localparam real SETTLE_NS    = 10.0;

  real pedestal;
  real dip;
  int  steps;

  initial begin
    pedestal = 0.0;
    dip      = 0.0;
    steps    = 0;
  end

  // --------------------------------------------------------------------------
  // Pedestal, probe and fall
  // --------------------------------------------------------------------------
  // The pedestal and the probe step arrive 10 ns after their edges, inside
  // the 30 ns settling, so the clamp samples the rest level first.
  always @(negedge clamp) pedestal <= #(SETTLE_NS) PEDESTAL_V;

  always @(posedge clamp) begin
    pedestal = 0.0;
    steps    = 0;
  end

  always @(probe) dip <= #(SETTLE_NS) (probe ? PROBE_V : 0.0);

  always @(posedge clk)
    if (convert && !clamp)
      steps = steps + 1;

  assign ramp = REST_V + pedestal - STEP_V * steps - dip;

endmodule
