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
  output logic       park,
  output logic       probe,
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
  localparam logic [3:0] PROBE_TICK = 4'd2;
  localparam logic [3:0] PROBE_LAST = 4'd5;
  localparam logic [3:0] JUDGE_TICK = 4'd7;
  localparam logic [3:0] PROBE_END  = 4'd8;

  // --------------------------------------------------------------------------
  // Second synchroniser stage
  // --------------------------------------------------------------------------
  // This stage samples on the falling edge, so its output moves half a clock
  // away from every rising-edge register. The first stage (rising edge) still
  // leaves cmp_s1 half a clock to resolve.
  logic cmp_sync;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      cmp_sync <= 1'b0;
    else
      cmp_sync <= cmp_s1;

  // --------------------------------------------------------------------------
  // Sequence clock
  // --------------------------------------------------------------------------
  // The timer and the line state share one gated net, so no path between them
  // depends on clock skew. Both gates latch their enables while clk is low.
  // cmp_sync moves on the falling edge, count must step away from the rising
  // edge, and the state moves only after the gated edge, which follows the
  // latch closing on the rising edge of clk.
  logic sequence_clk;
  logic counting;
  logic begin_line;
  logic conversion_end;
  logic arm;
  logic capture;
  logic armed;
  logic captured;
  logic probing;
  logic in_range;

  assign counting       = sel && !convert;
  assign begin_line     = start && !sel;
  assign conversion_end = convert && count == FULL_SCALE;
  assign arm            = convert && !armed && !cmp_sync;
  assign capture        = convert && armed && !captured && cmp_sync && in_range;

  clock_gate sequence_gate (
    .clk       (clk),
    .enable    (counting || begin_line || conversion_end || arm || capture),
    .gated_clk (sequence_clk)
  );

  // --------------------------------------------------------------------------
  // Phase timer, 10 clocks per microsecond
  // --------------------------------------------------------------------------
  logic [3:0] tick;
  logic [7:0] elapsed_us;
  logic [7:0] next_us;
  logic [7:0] phase_us;
  logic       timed_end;
  logic       probe_end;

  assign phase_us  = rst ? RESET_US : clamp ? SETTLE_US : exposure;
  assign next_us   = elapsed_us + 8'd1;
  assign timed_end = !probing && tick == LAST_TICK && next_us == phase_us;
  assign probe_end = probing && tick == PROBE_END;

  // The timer is cleared at every phase end, so it holds zero outside the
  // timed phases while the sequence clock runs for the other state.
  always_ff @(posedge sequence_clk or negedge rst_n)
    if (!rst_n) begin
      tick       <= '0;
      elapsed_us <= '0;
    end else if (counting) begin
      if (timed_end || probe_end) begin
        tick       <= '0;
        elapsed_us <= '0;
      end else if (tick == LAST_TICK) begin
        tick       <= '0;
        elapsed_us <= next_us;
      end else begin
        tick <= tick + 4'd1;
      end
    end

  // --------------------------------------------------------------------------
  // Line sequence and capture flags
  // --------------------------------------------------------------------------
  logic phase_end;
  logic park_end;

  assign phase_end = convert ? conversion_end : probing ? probe_end : sel && timed_end;
  assign park_end  = strobe && tick == LAST_TICK && elapsed_us == '0;

  // The phase outputs are the state, so every one comes straight from a flip-flop.
  always_ff @(posedge sequence_clk or negedge rst_n)
    if (!rst_n) begin
      {sel, rst, clamp, park, strobe, probing, probe, convert} <= '0;
      {valid, over, armed, captured, in_range}                <= '0;
    end else if (begin_line) begin
      {sel, rst, clamp, park, strobe, probing, probe, convert} <= 8'b11110000;
      {valid, over, armed, captured, in_range}                <= '0;
    end else begin
      if (phase_end) begin
        if (rst) begin
          rst <= 1'b0;
        end else if (clamp) begin
          clamp   <= 1'b0;
          strobe  <= exposure != '0;
          probing <= exposure == '0;
        end else if (strobe) begin
          strobe  <= 1'b0;
          probing <= 1'b1;
        end else if (probing) begin
          probing <= 1'b0;
          convert <= 1'b1;
        end else begin
          convert <= 1'b0;
          sel     <= 1'b0;
          valid   <= 1'b1;
          over    <= !in_range || (!captured && !capture);
        end
      end

      // park is released 1 us into the exposure, or as the probe phase
      // starts when the exposure is shorter
      if (park_end || probing)
        park <= 1'b0;

      // The probe level lies 12 codes beyond full scale and stands for four
      // clocks, because a line at code 1023 leaves the comparator only 6 mV
      // to recover from saturation. The first synchroniser stage samples the
      // answer as probe falls, and the logic reads it two clocks later.
      probe <= probing && tick >= PROBE_TICK && tick <= PROBE_LAST;
      if (probing && tick == JUDGE_TICK)
        in_range <= cmp_sync;

      if (arm)
        armed <= 1'b1;
      if (capture)
        captured <= 1'b1;
    end

  // --------------------------------------------------------------------------
  // Capture register
  // --------------------------------------------------------------------------
  // The register loads count alone, since count is exactly full scale on the
  // conversion-end edge. A line that failed the probe is never captured, so
  // it reads full scale. No data path then runs from the sequence clock into
  // this clock, and count only has to hold across the rising edge.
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
      code <= count;

endmodule
