// ============================================================================
// pixel_model.sv         3T pixel on its column line
// ============================================================================

`timescale 1ns / 1ps

module pixel_model (
  input  logic       ready,
  input  logic       rst,
  input  logic       sel,
  input  real        photocurrent,
  input  logic [3:0] bias_trim,
  input  real        vrd_v,
  input  real        pd_cap_ff,
  input  real        feedthrough_mv,
  input  real        col_vrd_v,
  input  real        gain,
  input  real        bow_per_v,
  input  real        floor_v,
  input  real        knee_mv,
  input  real        bias_step_mv,
  input  real        leak_a,
  input  real        leak_slope_mv,
  input  real        dark_a,
  input  real        reset_noise_uv,
  input  real        step_ns,
  input  int         seed,
  output real        pd,
  output real        col
);

  int noise_seed;

  // --------------------------------------------------------------------------
  // Follower, select and sink
  // --------------------------------------------------------------------------
  // col = floor + knee ln(1 + exp((line - floor) / knee)), where line is the
  // bowed follower transfer below vrd.
  function automatic real transfer(real level);
    real depth;
    real line;
    real knee;
    real x;
    depth = vrd_v - level;
    line  = col_vrd_v - gain * depth - bow_per_v * depth * depth
          + 1e-3 * bias_step_mv * ($itor(bias_trim) - 8.0);
    knee  = 1e-3 * knee_mv;
    x     = (line - floor_v) / knee;
    if (x > 40.0)
      return line;
    return floor_v + knee * $ln(1.0 + $exp(x));
  endfunction

  // --------------------------------------------------------------------------
  // Current into the photodiode
  // --------------------------------------------------------------------------
  // The reset device's off current grows as pd falls below ground and clamps
  // it there. The junction's dark current discharges pd at every level.
  function automatic real reset_current(real level);
    return leak_a * $exp(-level / (1e-3 * leak_slope_mv));
  endfunction

  // --------------------------------------------------------------------------
  // Reset and integration
  // --------------------------------------------------------------------------
  initial begin
    pd  = 0.0;
    col = 0.0;
    wait (ready);
    noise_seed = seed;
    pd = vrd_v;
    forever begin
      if (rst) begin
        pd = vrd_v;
        @(negedge rst);
        pd = vrd_v - 1e-3 * feedthrough_mv
           + 1e-6 * reset_noise_uv * $itor($dist_normal(noise_seed, 0, 1000000)) / 1e6;
      end else begin
        // Linearised implicit Euler step, stable at the floor where the reset
        // current is steep.
        real leak;
        real slope;
        real net;
        leak  = reset_current(pd);
        slope = leak / (1e-3 * leak_slope_mv);
        net   = leak - dark_a - photocurrent;
        pd    = pd + (1e-9 * step_ns / (1e-15 * pd_cap_ff)) * net
              / (1.0 + 1e-9 * step_ns * slope / (1e-15 * pd_cap_ff));
        #(step_ns);
      end
    end
  end

  // --------------------------------------------------------------------------
  // Column line
  // --------------------------------------------------------------------------
  // The dark keeper holds the line at a reset pixel's level while sel is low.
  always @(pd or sel or bias_trim or ready)
    if (ready)
      col = sel ? transfer(pd) : transfer(vrd_v);

endmodule
