// ============================================================================
// clamp_model.sv         symmetric clamp of both comparator inputs
// ============================================================================

`timescale 1ns / 1ps

module clamp_model (
  input  logic ready,
  input  logic clamp,
  input  real  col,
  input  real  ramp,
  input  real  vref_v,
  input  real  clamp_gain,
  output real  inp,
  output real  inn,
  output real  col_sampled
);

  real ramp_sampled;

  // --------------------------------------------------------------------------
  // Sample as the clamp opens
  // --------------------------------------------------------------------------
  always @(negedge clamp) begin
    col_sampled  = col;
    ramp_sampled = ramp;
  end

  // --------------------------------------------------------------------------
  // Coupled inputs
  // --------------------------------------------------------------------------
  always @(clamp or col or ramp or ready)
    if (!ready || clamp) begin
      inp = vref_v;
      inn = vref_v;
      col_sampled = col;
    end else begin
      inp = vref_v + clamp_gain * (col - col_sampled);
      inn = vref_v + clamp_gain * (ramp - ramp_sampled);
    end

endmodule
