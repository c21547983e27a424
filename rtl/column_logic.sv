// ============================================================================
// column_logic.sv        line sequencer and count capture
// ============================================================================

`timescale 1ns / 1ps

module column_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [7:0] exposure,
  input  logic       cmp_s1,
  input  logic [9:0] count,
  output logic       sel,
  output logic       rst,
  output logic       clamp,
  output logic       convert,
  output logic       strobe,
  output logic [9:0] code,
  output logic       valid,
  output logic       over
);

  // --------------------------------------------------------------------------
  // Constants
  // --------------------------------------------------------------------------
  localparam logic [3:0] LAST_TICK  = 4'd9;
  localparam logic [7:0] RESET_US   = 8'd1;
  localparam logic [7:0] SETTLE_US  = 8'd2;
  localparam logic [9:0] FULL_SCALE = 10'd1023;

  // --------------------------------------------------------------------------
  // Second synchroniser stage
  // --------------------------------------------------------------------------
  logic cmp_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      cmp_sync <= 1'b0;
    else
      cmp_sync <= cmp_s1;

  // --------------------------------------------------------------------------
  // Phase timer, 10 clocks per microsecond
  // --------------------------------------------------------------------------
  logic       timer_clk;
  logic [3:0] tick;
  logic [7:0] elapsed_us;
  logic [7:0] next_us;
  logic [7:0] phase_us;
  logic       timed_end;

  assign phase_us  = rst ? RESET_US : clamp ? SETTLE_US : exposure;
  assign next_us   = elapsed_us + 8'd1;
  assign timed_end = tick == LAST_TICK && next_us == phase_us;

  clock_gate timer_gate (
    .clk       (clk),
    .enable    (sel && !convert),
    .gated_clk (timer_clk)
  );

  // The timer is cleared at every phase end, so it holds zero while gated off.
  always_ff @(posedge timer_clk or negedge rst_n)
    if (!rst_n) begin
      tick       <= '0;
      elapsed_us <= '0;
    end else if (timed_end) begin
      tick       <= '0;
      elapsed_us <= '0;
    end else if (tick == LAST_TICK) begin
      tick       <= '0;
      elapsed_us <= next_us;
    end else begin
      tick <= tick + 4'd1;
    end

  // --------------------------------------------------------------------------
  // Line sequence and capture flags
  // --------------------------------------------------------------------------
  logic control_clk;
  logic armed;
  logic captured;
  logic begin_line;
  logic conversion_end;
  logic phase_end;
  logic arm;
  logic capture;

  assign begin_line     = start && !sel;
  assign conversion_end = convert && count == FULL_SCALE;
  assign phase_end      = convert ? conversion_end : sel && timed_end;
  assign arm            = convert && !armed && !cmp_sync;
  assign capture        = convert && armed && !captured && cmp_sync;

  clock_gate control_gate (
    .clk       (clk),
    .enable    (begin_line || phase_end || arm || capture),
    .gated_clk (control_clk)
  );

  // The phase outputs are the state, so every one comes straight from a flip-flop.
  always_ff @(posedge control_clk or negedge rst_n)
    if (!rst_n) begin
      {sel, rst, clamp, strobe, convert} <= '0;
      {valid, over, armed, captured}     <= '0;
    end else if (begin_line) begin
      {sel, rst, clamp, strobe, convert} <= 5'b11100;
      {valid, over, armed, captured}     <= '0;
    end else begin
      if (phase_end) begin
        if (rst) begin
          rst <= 1'b0;
        end else if (clamp) begin
          clamp   <= 1'b0;
          strobe  <= exposure != '0;
          convert <= exposure == '0;
        end else if (strobe) begin
          strobe  <= 1'b0;
          convert <= 1'b1;
        end else begin
          convert <= 1'b0;
          sel     <= 1'b0;
          valid   <= 1'b1;
          over    <= !captured && !capture;
        end
      end
      if (arm)
        armed <= 1'b1;
      if (capture)
        captured <= 1'b1;
    end

  // --------------------------------------------------------------------------
  // Capture register
  // --------------------------------------------------------------------------
  logic code_clk;

  clock_gate code_gate (
    .clk       (clk),
    .enable    (capture || (conversion_end && !captured)),
    .gated_clk (code_clk)
  );

  always_ff @(posedge code_clk or negedge rst_n)
    if (!rst_n)
      code <= '0;
    else
      code <= capture ? count : FULL_SCALE;

endmodule
