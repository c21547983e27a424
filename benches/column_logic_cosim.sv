// ============================================================================
// column_logic_cosim.sv        column logic and shared counter for d_cosim
// ============================================================================

`timescale 1ns / 1ps

module column_logic_cosim (
  input  logic [11:0] inputs,
  output logic [18:0] outputs
);

  // --------------------------------------------------------------------------
  // Vector order, first SPICE node is the highest bit
  // --------------------------------------------------------------------------
  logic       clk;
  logic       rst_n;
  logic       start;
  logic [7:0] exposure;
  logic       cmp_s1;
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

  assign {clk, rst_n, start, exposure, cmp_s1} = inputs;
  assign outputs = {sel, rst, clamp, park, probe, convert, strobe, valid, over, code};

  // --------------------------------------------------------------------------
  // Shared counter
  // --------------------------------------------------------------------------
  // Held at zero while convert is low, one step per clock while it is high.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      count <= '0;
    else if (convert)
      count <= count + 10'd1;
    else
      count <= '0;

  column_logic logic_core (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (start),
    .exposure (exposure),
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

endmodule
