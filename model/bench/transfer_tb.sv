// ============================================================================
// transfer_tb.sv         model and column logic over a sweep of light
// ============================================================================

`timescale 1ns / 1ps

module transfer_tb;

  localparam real CLOCK_NS = 100.0;

  logic       clk;
  logic       rst_n;
  logic       start;
  logic [9:0] count;
  logic       sel;
  logic       rst;
  logic       clamp;
  logic       park;
  logic       probe;
  logic       convert;
  logic       strobe;
  logic [9:0] code;
  logic       valid;
  logic       over;
  logic       cmp;
  logic       cmp_s1;
  logic [4:0] offset_trim;
  real        ramp;
  real        col;
  real        light;
  real        photocurrent;
  real        step_at_trip;

  // --------------------------------------------------------------------------
  // Column, ramp and logic
  // --------------------------------------------------------------------------
  column_model column (
    .clk          (clk),
    .rst          (rst),
    .sel          (sel),
    .clamp        (clamp),
    .park         (park),
    .ramp         (ramp),
    .photocurrent (photocurrent),
    .bias_trim    (4'd8),
    .offset_trim  (offset_trim),
    .cmp          (cmp),
    .cmp_s1       (cmp_s1),
    .col          (col)
  );

  ramp_generator ramp_source (
    .clk     (clk),
    .clamp   (clamp),
    .probe   (probe),
    .convert (convert),
    .ramp    (ramp)
  );

  column_logic logic_core (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (start),
    .exposure (8'd10),
    .cmp_s1   (cmp_s1),
    .count    (count),
    .sel      (sel),
    .rst      (rst),
    .clamp    (clamp),
    .park     (park),
    .probe    (probe),
    .convert  (convert),
    .strobe   (strobe),
    .code     (code),
    .valid    (valid),
    .over     (over)
  );

  // --------------------------------------------------------------------------
  // Clock, shared counter and strobed light
  // --------------------------------------------------------------------------
  initial begin
    clk = 1'b0;
    #(CLOCK_NS / 2);
    forever #(CLOCK_NS / 2) clk = ~clk;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      count <= '0;
    else if (convert)
      count <= count + 10'd1;
    else
      count <= '0;

  assign photocurrent = strobe ? light : 0.0;

  // column step as the comparator rises inside the conversion
  always @(posedge cmp)
    if (convert)
      step_at_trip = column.col_sampled - col;

  // --------------------------------------------------------------------------
  // Lines
  // --------------------------------------------------------------------------
  // Light steps from light_first_a to light_last_a over lines, one code and
  // column step a line.
  initial begin : run
    string path;
    int    file;
    int    lines;
    int    line;
    int    trim;
    real   first;
    real   last;

    rst_n = 1'b0;
    start = 1'b0;
    light = 0.0;
    if (!$value$plusargs("record=%s", path))
      $fatal(1, "transfer_tb: no +record=PATH");
    if (!$value$plusargs("lines=%d", lines) || lines < 1)
      $fatal(1, "transfer_tb: no +lines=N");
    if (!$value$plusargs("light_first_a=%f", first) || !$value$plusargs("light_last_a=%f", last))
      $fatal(1, "transfer_tb: no +light_first_a and +light_last_a");
    if (!$value$plusargs("offset_trim=%d", trim))
      trim = 16;
    offset_trim = trim[4:0];
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "transfer_tb: %s can't be written", path);
    $fdisplay(file, "photocurrent_a column_step_v code over");

    #300 rst_n = 1'b1;
    for (line = 0; line < lines; line++) begin
      light        = lines == 1 ? first : first + (last - first) * line / (lines - 1);
      step_at_trip = 0.0;
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      @(posedge valid);
      $fdisplay(file, "%.9e %.9e %0d %0d", light, step_at_trip, code, over);
    end
    $fclose(file);
    $finish;
  end

endmodule
