// ============================================================================
// comparator_model.sv    comparator with offset trim and park
// ============================================================================

`timescale 1ns / 1ps

module comparator_model (
  input  logic       ready,
  input  logic       clamp,
  input  logic       park,
  input  real        inp,
  input  real        inn,
  input  real        col_step,
  input  logic [4:0] offset_trim,
  input  real        clamp_gain,
  input  real        offset_mv,
  input  real        trim_step_mv,
  input  real        cm_gain,
  input  real        delay_5mv_ns,
  input  real        delay_exponent,
  input  real        noise_uv,
  input  int         seed,
  output logic       cmp
);

  localparam real POLL_NS  = 1.0;
  localparam real FLOOR_MV = 0.01;

  int   noise_seed;
  real  noise_mv;
  real  overdrive_mv;
  logic decision;
  logic pending;
  real  crossing_ns;

  // --------------------------------------------------------------------------
  // Readout noise, one sample a line
  // --------------------------------------------------------------------------
  initial begin
    noise_mv = 0.0;
    wait (ready);
    noise_seed = seed;
  end

  always @(negedge clamp)
    noise_mv = 1e-3 * noise_uv * $itor($dist_normal(noise_seed, 0, 1000000)) / 1e6;

  // --------------------------------------------------------------------------
  // Overdrive at the ramp
  // --------------------------------------------------------------------------
  // Positive once the ramp has fallen past the column step plus the offset,
  // both from their clamped levels. The trip point moves with the column step
  // through cm_gain, because the common mode of both inputs falls with it.
  function automatic real overdrive();
    real offset;
    offset = offset_mv + trim_step_mv * ($itor(offset_trim) - 16.0)
           + cm_gain * 1e3 * col_step + noise_mv;
    return 1e3 * (inp - inn) / clamp_gain + offset;
  endfunction

  function automatic real delay_ns(real drive_mv);
    real magnitude;
    magnitude = drive_mv < 0.0 ? -drive_mv : drive_mv;
    if (magnitude < FLOOR_MV)
      magnitude = FLOOR_MV;
    return delay_5mv_ns * $pow(5.0 / magnitude, delay_exponent);
  endfunction

  // --------------------------------------------------------------------------
  // Decision with a delay that follows the overdrive
  // --------------------------------------------------------------------------
  // A pending decision is polled every nanosecond, since its delay shortens
  // as the ramp drives further. It is dropped if the overdrive turns back.
  initial begin
    cmp     = 1'b0;
    pending = 1'b0;
    wait (ready);
    forever begin
      overdrive_mv = overdrive();
      decision     = !park && overdrive_mv > 0.0;
      if (park) begin
        cmp     = 1'b0;
        pending = 1'b0;
        @(park or inp or inn or noise_mv);
      end else if (decision == cmp) begin
        pending = 1'b0;
        @(park or inp or inn or noise_mv or offset_trim);
      end else begin
        if (!pending) begin
          pending     = 1'b1;
          crossing_ns = $realtime;
        end
        if ($realtime - crossing_ns >= delay_ns(overdrive_mv)) begin
          cmp     = decision;
          pending = 1'b0;
        end else begin
          #(POLL_NS);
        end
      end
    end
  end

endmodule
