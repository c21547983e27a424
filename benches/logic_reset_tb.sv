// ============================================================================
// logic_reset_tb.sv        unknown outputs after reset
// ============================================================================

`timescale 1ns / 1ps

module logic_reset_tb;

  logic       clk      = 1'b0;
  logic       rst_n    = 1'b1;
  logic       start    = 1'b0;
  logic [7:0] exposure = 8'd1;
  logic       cmp_s1   = 1'bx;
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
  int         unknown_outputs = 0;

  always #50 clk = !clk;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      count <= '0;
    else
      count <= convert ? count + 10'd1 : '0;

  column_logic dut (.*);

  // --------------------------------------------------------------------------
  // Check every output on each falling edge from reset on
  // --------------------------------------------------------------------------
  always @(negedge clk)
    if ($isunknown({sel, rst, clamp, park, probe, convert, strobe, code, valid, over})) begin
      unknown_outputs++;
      $display("unknown output at %0t ns: sel %b rst %b clamp %b park %b probe %b convert %b strobe %b code %b valid %b over %b",
               $time, sel, rst, clamp, park, probe, convert, strobe, code, valid, over);
    end

  // The first synchroniser stage may leave cmp_s1 unknown until the comparator
  // settles, so it is held unknown through reset.
  initial begin
    #10  rst_n = 1'b0;
    #110 rst_n = 1'b1;
    #230 cmp_s1 = 1'b0;
    #100 start = 1'b1;
    #100 start = 1'b0;
    #108000;
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs != 0)
      $fatal(1, "outputs unknown after reset");
    $finish;
  end

endmodule
