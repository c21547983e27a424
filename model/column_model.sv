// ============================================================================
// column_model.sv        real-number model of the readout column
// ============================================================================

`timescale 1ns / 1ps

module column_model (
  input  logic       clk,
  input  logic       rst,           // pixel reset, from the column logic
  input  logic       sel,
  input  logic       clamp,
  input  logic       park,
  input  real        ramp,          // V, shared ramp
  input  real        photocurrent,  // A into the photodiode
  input  logic [3:0] bias_trim,     // bt3..bt0
  input  logic [4:0] offset_trim,   // ot4..ot0, code 16 for zero
  output logic       cmp,           // comparator output ahead of the synchroniser
  output logic       cmp_s1,        // first synchroniser stage
  output real        col            // V, column line
);

  // --------------------------------------------------------------------------
  // Parameters
  // --------------------------------------------------------------------------
  // Defaults are the fit of the model bench at tt on nominal devices, with
  // the pixel, trim array and comparator extracted (signoff sim of bench
  // model, corner tt). The delay exponent of 0.5 is assumed and was not
  // fitted to any run.
  localparam int COUNT = 22;

  string names    [COUNT];
  real   values   [COUNT];
  logic  ready;
  int    seed;

  initial begin
    names[0]  = "vrd_v";          values[0]  = 0.65;
    names[1]  = "pd_cap_ff";      values[1]  = 6.16264;
    names[2]  = "feedthrough_mv"; values[2]  = 67.8261;
    names[3]  = "col_vrd_v";      values[3]  = 0.756129;
    names[4]  = "gain";           values[4]  = 0.867451;
    names[5]  = "bow_per_v";      values[5]  = 0.000429567;
    names[6]  = "floor_v";        values[6]  = 0.00583184;
    names[7]  = "knee_mv";        values[7]  = 31.122;
    names[8]  = "bias_step_mv";   values[8]  = -0.82826;
    names[9]  = "leak_a";         values[9]  = 2.43411e-13;
    names[10] = "leak_slope_mv";  values[10] = 27.0315;
    names[11] = "dark_a";         values[11] = 7.17571e-16;
    names[12] = "reset_noise_uv"; values[12] = 820.025;
    names[13] = "pixel_step_ns";  values[13] = 20;
    names[14] = "vref_v";         values[14] = 1.25;
    names[15] = "clamp_gain";     values[15] = 0.665833;
    names[16] = "offset_mv";      values[16] = -1.0016;
    names[17] = "trim_step_mv";   values[17] = 0.83125;
    names[18] = "cm_gain";        values[18] = -0.00611859;
    names[19] = "delay_5mv_ns";   values[19] = 169.26;
    names[20] = "delay_exponent"; values[20] = 0.5;
    names[21] = "noise_uv";       values[21] = 344.75;
  end

  // --------------------------------------------------------------------------
  // Parameter file and seed
  // --------------------------------------------------------------------------
  initial begin : load
    string path;
    string line;
    string name;
    string extra;
    real   value;
    int    file;
    int    fields;
    int    number;
    int    index;
    logic  known;

    ready = 1'b0;
    #0;
    if (!$value$plusargs("model_seed=%d", seed))
      seed = 1;

    if ($value$plusargs("model_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0)
        $fatal(1, "column_model: parameter file %s can't be opened", path);
      number = 0;
      while (!$feof(file)) begin
        line = "";
        if ($fgets(line, file) == 0)
          break;
        number = number + 1;
        name   = "";
        extra  = "";
        fields = $sscanf(line, "%s %f %s", name, value, extra);
        if (fields <= 0 || name == "" || name.substr(0, 0) == "#")
          continue;
        if (fields != 2)
          $fatal(1, "column_model: %s:%0d is not a line of name and value: %s", path, number, line);
        known = 1'b0;
        for (index = 0; index < COUNT; index++)
          if (names[index] == name) begin
            values[index] = value;
            known         = 1'b1;
          end
        if (!known)
          $fatal(1, "column_model: %s:%0d names no parameter of the model: %s", path, number, name);
      end
      $fclose(file);
    end
    ready = 1'b1;
  end

  // --------------------------------------------------------------------------
  // Blocks
  // --------------------------------------------------------------------------
  real pd;
  real inp;
  real inn;
  real col_sampled;
  real col_step;

  pixel_model pixel (
    .ready          (ready),
    .rst            (rst),
    .sel            (sel),
    .photocurrent   (photocurrent),
    .bias_trim      (bias_trim),
    .vrd_v          (values[0]),
    .pd_cap_ff      (values[1]),
    .feedthrough_mv (values[2]),
    .col_vrd_v      (values[3]),
    .gain           (values[4]),
    .bow_per_v      (values[5]),
    .floor_v        (values[6]),
    .knee_mv        (values[7]),
    .bias_step_mv   (values[8]),
    .leak_a         (values[9]),
    .leak_slope_mv  (values[10]),
    .dark_a         (values[11]),
    .reset_noise_uv (values[12]),
    .step_ns        (values[13]),
    .seed           (seed),
    .pd             (pd),
    .col            (col)
  );

  clamp_model clamp_stage (
    .ready       (ready),
    .clamp       (clamp),
    .col         (col),
    .ramp        (ramp),
    .vref_v      (values[14]),
    .clamp_gain  (values[15]),
    .inp         (inp),
    .inn         (inn),
    .col_sampled (col_sampled)
  );

  assign col_step = clamp ? 0.0 : col - col_sampled;

  comparator_model comparator (
    .ready          (ready),
    .clamp          (clamp),
    .park           (park),
    .inp            (inp),
    .inn            (inn),
    .col_step       (col_step),
    .offset_trim    (offset_trim),
    .clamp_gain     (values[15]),
    .offset_mv      (values[16]),
    .trim_step_mv   (values[17]),
    .cm_gain        (values[18]),
    .delay_5mv_ns   (values[19]),
    .delay_exponent (values[20]),
    .noise_uv       (values[21]),
    .seed           (seed + 7919),
    .cmp            (cmp)
  );

  // --------------------------------------------------------------------------
  // First synchroniser stage
  // --------------------------------------------------------------------------
  always_ff @(posedge clk)
    cmp_s1 <= cmp;

endmodule
