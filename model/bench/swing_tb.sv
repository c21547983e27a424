// ============================================================================
// swing_tb.sv            model transient of the pixel on its column
// ============================================================================

`timescale 1ns / 1ps

module swing_tb;

  logic       clk;
  logic       rst;
  logic       sel;
  logic       clamp;
  logic       park;
  real        ramp;
  real        photocurrent;
  logic       cmp;
  logic       cmp_s1;
  real        col;

  column_model dut (
    .clk          (clk),
    .rst          (rst),
    .sel          (sel),
    .clamp        (clamp),
    .park         (park),
    .ramp         (ramp),
    .photocurrent (photocurrent),
    .bias_trim    (4'd8),
    .offset_trim  (5'd16),
    .cmp          (cmp),
    .cmp_s1       (cmp_s1),
    .col          (col)
  );

  // --------------------------------------------------------------------------
  // Stimulus of the linearity bench
  // --------------------------------------------------------------------------
  // Reset from 0.2 to 1.2 us, then 100 pA from 3.2 us, recorded every 20 ns.
  initial begin : run
    string path;
    int    file;
    int    step;

    clk          = 1'b0;
    rst          = 1'b0;
    sel          = 1'b1;
    clamp        = 1'b1;
    park         = 1'b1;
    ramp         = 1.0;
    photocurrent = 0.0;
    if (!$value$plusargs("record=%s", path))
      $fatal(1, "swing_tb: no +record=PATH");
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "swing_tb: %s can't be written", path);

    #200  rst = 1'b1;
    #1000 rst = 1'b0;
    #2000;
    $fdisplay(file, "time pd col");
    for (step = 0; step <= 3840; step++) begin
      if (step > 0 && step <= 2)
        photocurrent = 100e-12 * step / 2.5;
      else if (step > 2)
        photocurrent = 100e-12;
      $fdisplay(file, "%.9e %.9e %.9e", $realtime * 1e-9, dut.pd, col);
      #20;
    end
    $fclose(file);
    $finish;
  end

endmodule
