// ============================================================================
// logic_tb.sv        column logic around the column model
// ============================================================================

`timescale 1ns / 1ps

module logic_tb;

  localparam int  NONE         = -1;
  localparam int  OUTPUT_NS    = 5;
  localparam real DARK         = 0.0;
  localparam real MID          = 150e-12;
  localparam real NEAR         = 350e-12;
  localparam real TOP          = 357e-12;
  localparam real BRIGHT       = 1.5e-9;
  localparam int  ZERO_TRIM    = 16;
  localparam int  PROBE_CLOCKS = 4;

  logic       clk      = 1'b0;
  logic       rst_n    = 1'b0;
  logic       start    = 1'b0;
  logic [7:0] exposure = '0;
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

  logic [4:0] offset_trim = 5'(ZERO_TRIM);
  logic       cmp;
  logic       cmp_s1;
  real        light = DARK;
  real        photocurrent;
  real        ramp;
  real        col;

  int failures = 0;
  int lines    = 0;

  always #50 clk = !clk;

  // --------------------------------------------------------------------------
  // Shared counter, ramp and light
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      count <= '0;
    else
      count <= convert ? count + 10'd1 : '0;

  // The scene is dark outside the strobe, as in the capsule.
  always @* photocurrent = strobe ? light : 0.0;

  ramp_generator ramp_source (
    .clk     (clk),
    .clamp   (clamp),
    .probe   (probe),
    .convert (convert),
    .ramp    (ramp)
  );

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

  column_logic dut (.*);

  // --------------------------------------------------------------------------
  // Failure report
  // --------------------------------------------------------------------------
  task automatic fail(input string name, input string what);
    failures++;
    $display("FAIL %s: %s", name, what);
  endtask

  // --------------------------------------------------------------------------
  // One line
  // --------------------------------------------------------------------------
  // Edge 0 is the rising edge that takes start. Outputs are checked 5 ns after
  // each rising edge, so the same bench runs on the unit-delay kit-cell
  // netlist. The expected result follows the column model's first
  // synchroniser stage at the instants where the logic's falling-edge stage
  // samples it: the probe's answer after the rising edge that ends the probe,
  // then, inside the conversion, the first high after a low, whose count is
  // the code. A line whose model never answers the probe, or never rises after
  // a low, must end with code 1023 and over set.
  task automatic read_line(input string name, input int length_us, input real level,
                           input int trim, input int lowest, input int highest,
                           input bit next_follows = 1'b0, input int stray_start = NONE,
                           input int reset_at = NONE);
    int probe_at;
    int park_end;
    int convert_at;
    int end_at;
    bit in_range;
    bit seen_low;
    bit found;
    int expected_code;
    bit expected_over;
    logic [6:0] phases;
    logic [6:0] expected;

    lines++;
    exposure    = length_us[7:0];
    light       = level;
    offset_trim = trim[4:0];
    start       = 1'b1;
    probe_at    = 30 + 10 * length_us + 3;
    park_end    = length_us == 0 ? 31 : 40;
    convert_at  = probe_at + PROBE_CLOCKS + 2;
    end_at      = convert_at + 1024;
    in_range    = 1'b0;
    seen_low    = 1'b0;
    found       = 1'b0;
    expected_code = 1023;

    for (int edge_index = 0; edge_index <= end_at; edge_index++) begin
      @(posedge clk);
      #(OUTPUT_NS);

      phases   = {sel, rst, clamp, park, strobe, probe, convert};
      expected = {edge_index < end_at, edge_index < 10, edge_index < 30, edge_index < park_end,
                  edge_index >= 30 && edge_index < probe_at - 3,
                  edge_index >= probe_at && edge_index < probe_at + PROBE_CLOCKS,
                  edge_index >= convert_at && edge_index < end_at};
      if (phases !== expected)
        fail(name, $sformatf("edge %0d: sel rst clamp park strobe probe convert %b, expected %b",
                             edge_index, phases, expected));
      if (valid !== (edge_index >= end_at))
        fail(name, $sformatf("edge %0d: valid %b", edge_index, valid));

      @(negedge clk);
      start = (next_follows && edge_index >= end_at - 1) || edge_index == stray_start;

      if (edge_index == probe_at + PROBE_CLOCKS)
        in_range = cmp_s1;
      if (convert) begin
        if (!cmp_s1)
          seen_low = 1'b1;
        else if (seen_low && !found) begin
          found         = 1'b1;
          expected_code = count;
        end
      end

      // reset in the middle of the line
      if (edge_index == reset_at) begin
        rst_n = 1'b0;
        #(OUTPUT_NS);
        if ({sel, rst, clamp, park, probe, convert, strobe, valid, over} !== '0 || code !== '0)
          fail(name, $sformatf("outputs not cleared by reset at edge %0d", edge_index));
        @(negedge clk);
        rst_n = 1'b1;
        start = 1'b0;
        $display("line %0d %s: reset at edge %0d", lines, name, edge_index);
        return;
      end
    end

    // result, read while valid is high
    expected_over = !in_range || !found;
    if (expected_over)
      expected_code = 1023;
    if (code !== expected_code[9:0] || over !== expected_over)
      fail(name, $sformatf("code %0d over %b, the model expects %0d %b",
                           code, over, expected_code, expected_over));
    if (expected_code < lowest || expected_code > highest)
      fail(name, $sformatf("the model's code %0d lies outside %0d to %0d", expected_code,
                           lowest, highest));
    $display("line %0d %s: code %0d over %b, model %0d %b", lines, name, code, over,
             expected_code, expected_over);
  endtask

  // --------------------------------------------------------------------------
  // Result held between lines
  // --------------------------------------------------------------------------
  task automatic hold_result(input string name);
    logic [9:0] kept_code;
    logic       kept_over;

    kept_code = code;
    kept_over = over;
    repeat (5) @(negedge clk);
    if (sel !== 1'b0 || valid !== 1'b1 || code !== kept_code || over !== kept_over)
      fail(name, "result not held after the line");
  endtask

  // --------------------------------------------------------------------------
  // Lines
  // --------------------------------------------------------------------------
  // Codes 14 and 18 leave a residual offset of each sign. At code 31 the
  // comparator is already high as the conversion starts, which a column
  // before production trim can show, and such a line must not capture.
  initial begin
    #210 rst_n = 1'b1;
    @(negedge clk);

    //        name              us   light   trim  lowest highest
    read_line("dark",           10,  DARK,   16,   10,    60);
    hold_result("dark");
    read_line("mid-scale",      10,  MID,    16,   300,   800);
    hold_result("mid-scale");
    read_line("near the top",   10,  NEAR,   16,   960,   1022);
    read_line("top of range",   10,  TOP,    16,   990,   1022);
    read_line("over-range",     10,  BRIGHT, 16,   1023,  1023);
    hold_result("over-range");
    read_line("dark trim 14",   10,  DARK,   14,   10,    60);
    read_line("dark trim 18",   10,  DARK,   18,   10,    60);
    read_line("mid trim 14",    10,  MID,    14,   300,   800);
    read_line("mid trim 18",    10,  MID,    18,   300,   800);
    read_line("dark trim 31",   10,  DARK,   31,   1023,  1023);
    read_line("exposure 0",     0,   MID,    16,   10,    60);
    read_line("exposure 255",   255, 5e-12,  16,   300,   800);
    hold_result("exposure 255");

    // back to back, the second line with a start during its exposure and
    // during its conversion
    read_line("first of two",   10,  MID,    16,   300,   800, 1'b1);
    read_line("second of two",  10,  DARK,   16,   10,    60,  1'b0, 80);
    read_line("start in line",  10,  MID,    16,   300,   800, 1'b0, 600);

    // reset during the exposure and during the conversion, each followed by a
    // whole line
    read_line("reset exposing", 10,  MID,    16,   0,     1023, 1'b0, NONE, 70);
    read_line("after reset",    10,  DARK,   16,   10,    60);
    read_line("reset converting", 10, MID,   16,   0,     1023, 1'b0, NONE, 500);
    read_line("after reset",    10,  MID,    16,   300,   800);

    $display("lines = %0d", lines);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "column logic disagrees with the column model");
    $finish;
  end

endmodule
