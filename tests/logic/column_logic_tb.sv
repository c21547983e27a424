// ============================================================================
// column_logic_tb.sv        cycle-exact line sequence and capture
// ============================================================================

`timescale 1ns / 1ps

module column_logic_tb;

  localparam int NONE         = -1;
  localparam int OUTPUT       = 5;
  localparam int PROBE_CLOCKS = 4;

  logic       clk      = 1'b0;
  logic       rst_n    = 1'b1;
  logic       start    = 1'b0;
  logic [7:0] exposure = '0;
  logic       cmp_s1   = 1'b0;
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
  int         failures = 0;
  int         lines    = 0;

  always #50 clk = !clk;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      count <= '0;
    else
      count <= convert ? count + 10'd1 : '0;

  column_logic dut (.*);

  // --------------------------------------------------------------------------
  // One line
  // --------------------------------------------------------------------------
  // cmp_s1 is decided on the falling edge that shows count rise_count (high)
  // or fall_count (low), and changes 1 ns after the next rising edge, as the
  // first synchroniser stage would drive it. A line that starts high has
  // cmp_s1 high before conversion. The comparator answers in_range only at
  // the edge that ends the probe, as a slow one would. Outputs are checked
  // 5 ns after each rising edge so that the same bench runs on the unit-delay
  // kit-cell netlist.
  task automatic read_line(input int length_us, input int start_clocks, input bit starts_high,
                           input bit in_range, input int fall_count, input int rise_count,
                           input int expected_code, input bit expected_over,
                           input int bounce_count = NONE);
    int probe_at;
    int park_end;
    int convert_at;
    int end_at;
    logic [6:0] expected;
    logic cmp_next;

    lines++;
    exposure   = length_us[7:0];
    probe_at   = 30 + 10 * length_us + 3;
    park_end   = length_us == 0 ? 31 : 40;
    convert_at = probe_at + PROBE_CLOCKS + 2;
    end_at     = convert_at + 1024;

    @(negedge clk);
    start    = 1'b1;
    cmp_s1   = starts_high;
    cmp_next = starts_high;

    for (int edge_index = 0; edge_index <= end_at + 2; edge_index++) begin
      @(posedge clk);
      #1 cmp_s1 = cmp_next;
      #(OUTPUT - 1);
      expected = {edge_index < end_at, edge_index < 10, edge_index < 30, edge_index < park_end,
                  edge_index >= 30 && edge_index < probe_at - 3,
                  edge_index >= probe_at && edge_index < probe_at + PROBE_CLOCKS,
                  edge_index >= convert_at && edge_index < end_at};
      if ({sel, rst, clamp, park, strobe, probe, convert} !== expected) begin
        failures++;
        $display("line %0d edge %0d: sel rst clamp park strobe probe convert %b, expected %b",
                 lines, edge_index, {sel, rst, clamp, park, strobe, probe, convert}, expected);
      end
      if (valid !== (edge_index >= end_at)) begin
        failures++;
        $display("line %0d edge %0d: valid %b", lines, edge_index, valid);
      end

      @(negedge clk);
      if (edge_index + 1 >= start_clocks)
        start = 1'b0;
      if (edge_index == probe_at + PROBE_CLOCKS - 1)
        cmp_next = in_range;
      else if (edge_index == probe_at + PROBE_CLOCKS)
        cmp_next = starts_high;
      if (convert && count == fall_count)
        cmp_next = 1'b0;
      if (convert && count == rise_count)
        cmp_next = 1'b1;
      if (bounce_count != NONE && convert && count == bounce_count)
        cmp_next = 1'b0;
      if (bounce_count != NONE && convert && count == bounce_count + 2)
        cmp_next = 1'b1;
    end

    if (code !== expected_code[9:0] || over !== expected_over) begin
      failures++;
      $display("line %0d: code %0d over %b, expected %0d %b",
               lines, code, over, expected_code, expected_over);
    end
    cmp_s1 = 1'b0;
    repeat (5) @(negedge clk);
    if (sel !== 1'b0 || valid !== 1'b1 || code !== expected_code[9:0] || over !== expected_over) begin
      failures++;
      $display("line %0d: result not held", lines);
    end
  endtask

  // --------------------------------------------------------------------------
  // Lines
  // --------------------------------------------------------------------------
  initial begin
    #10  rst_n = 1'b0;
    #200 rst_n = 1'b1;

    //        us  start high range fall  rise  code  over  bounce
    read_line(3,  1,    0,   1,    NONE, 500,  501,  0);
    read_line(1,  1,    0,   0,    NONE, NONE, 1023, 1);
    read_line(2,  1,    1,   1,    100,  300,  301,  0);
    read_line(0,  1,    0,   1,    NONE, 0,    1,    0);
    read_line(1,  1,    1,   0,    NONE, NONE, 1023, 1);
    read_line(1,  7,    0,   1,    NONE, 1022, 1023, 0);
    read_line(1,  1,    0,   1,    NONE, 1023, 1023, 1);
    read_line(2,  1,    0,   1,    NONE, 40,   41,   0,   45);
    read_line(12, 1,    0,   1,    NONE, 7,    8,    0);
    read_line(1,  1,    0,   0,    NONE, 600,  1023, 1);
    read_line(1,  1,    1,   0,    200,  600,  1023, 1);

    $display("lines %0d failures %0d", lines, failures);
    if (failures != 0)
      $fatal(1, "column logic bench failed");
    $finish;
  end

endmodule
