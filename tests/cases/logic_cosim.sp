column logic through d_cosim: a mid-scale line, an over-range line and a line that starts high
* ============================================================================
* logic_cosim.sp        three lines of the column logic in d_cosim
* ============================================================================
* Run from the repository root after the logic build.

.param vdd = 1.8

* ----------------------------------------------------------------------------
* Bridges and co-simulated logic
* ----------------------------------------------------------------------------
.model logic_cosim d_cosim simulation="ivlng" sim_args=["build/logic/column_logic_cosim.vvp"]
.model to_logic    adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model to_analog   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

alogic_in  [clk rst_n start exposure_7 exposure_6 exposure_5 exposure_4
+           exposure_3 exposure_2 exposure_1 exposure_0 cmp_s1]
+          [d_clk d_rst_n d_start d_exposure_7 d_exposure_6 d_exposure_5 d_exposure_4
+           d_exposure_3 d_exposure_2 d_exposure_1 d_exposure_0 d_cmp_s1] to_logic
alogic     [d_clk d_rst_n d_start d_exposure_7 d_exposure_6 d_exposure_5 d_exposure_4
+           d_exposure_3 d_exposure_2 d_exposure_1 d_exposure_0 d_cmp_s1]
+          [d_sel d_rst d_clamp d_park d_probe d_convert d_strobe d_valid d_over
+           d_code_9 d_code_8 d_code_7 d_code_6 d_code_5 d_code_4 d_code_3 d_code_2 d_code_1 d_code_0]
+          logic_cosim
alogic_out [d_sel d_rst d_clamp d_park d_probe d_convert d_strobe d_valid d_over
+           d_code_9 d_code_8 d_code_7 d_code_6 d_code_5 d_code_4 d_code_3 d_code_2 d_code_1 d_code_0]
+          [sel rst clamp park probe convert strobe valid over
+           code_9 code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0] to_analog

* ----------------------------------------------------------------------------
* Bench sources, 1 kOhm and 20 fF each
* ----------------------------------------------------------------------------
.subckt drive source pin
rsource source pin 1k
cpin    pin    0   20f
.ends

vclk   clk_source   0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst_n rst_n_source 0 pwl(0 0 230n 0 231n {vdd})
vstart start_source 0 pwl(0 0 300n 0 301n {vdd} 400n {vdd} 401n 0
+                         110000n 0 110001n {vdd} 110100n {vdd} 110101n 0
+                         220000n 0 220001n {vdd} 220100n {vdd} 220101n 0)
vexp0  exp_high     0 {vdd}
vexp   exp_low      0 0

* cmp_s1 answers the first line's probe as it ends, then rises inside count
* 500. The second line fails its probe and never rises. The third starts high,
* so it passes its probe, then falls inside count 100 and rises inside count
* 300.
vcmp   cmp_source   0 pwl(0 0 5051n 0 5052n {vdd} 5151n {vdd} 5152n 0
+                         55300.5n 0 55301.5n {vdd} 108000n {vdd} 108001n 0
+                         218000n 0 218001n {vdd} 235000.5n {vdd} 235001.5n 0
+                         255000.5n 0 255001.5n {vdd} 328000n {vdd} 328001n 0)

xclk   clk_source   clk        drive
xrst_n rst_n_source rst_n      drive
xstart start_source start      drive
xcmp   cmp_source   cmp_s1     drive
xexp0  exp_high     exposure_0 drive
xexp1  exp_low      exposure_1 drive
xexp2  exp_low      exposure_2 drive
xexp3  exp_low      exposure_3 drive
xexp4  exp_low      exposure_4 drive
xexp5  exp_low      exposure_5 drive
xexp6  exp_low      exposure_6 drive
xexp7  exp_low      exposure_7 drive

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------
csel     sel     0 20f
crst     rst     0 20f
cclamp   clamp   0 20f
cpark    park    0 20f
cprobe   probe   0 20f
cconvert convert 0 20f
cstrobe  strobe  0 20f
cvalid   valid   0 20f
cover    over    0 20f

.control
set num_threads=1
save sel rst clamp park probe convert strobe valid over code_9 code_8 code_7 code_6 code_5
+    code_4 code_3 code_2 code_1 code_0
tran 5n 330u 0 20n
let code = (v(code_9) gt 0.9)*512 + (v(code_8) gt 0.9)*256 + (v(code_7) gt 0.9)*128
+        + (v(code_6) gt 0.9)*64 + (v(code_5) gt 0.9)*32 + (v(code_4) gt 0.9)*16
+        + (v(code_3) gt 0.9)*8 + (v(code_2) gt 0.9)*4 + (v(code_1) gt 0.9)*2
+        + (v(code_0) gt 0.9)

* Edge times and held results of each line, printed as name = value
foreach line 1 2 3
  meas tran sel_rise_$line     when v(sel)=0.9     rise=$line
  meas tran rst_fall_$line     when v(rst)=0.9     fall=$line
  meas tran clamp_fall_$line   when v(clamp)=0.9   fall=$line
  meas tran strobe_rise_$line  when v(strobe)=0.9  rise=$line
  meas tran strobe_fall_$line  when v(strobe)=0.9  fall=$line
  meas tran park_fall_$line    when v(park)=0.9    fall=$line
  meas tran probe_rise_$line   when v(probe)=0.9   rise=$line
  meas tran probe_fall_$line   when v(probe)=0.9   fall=$line
  meas tran convert_rise_$line when v(convert)=0.9 rise=$line
  meas tran convert_fall_$line when v(convert)=0.9 fall=$line
  meas tran sel_fall_$line     when v(sel)=0.9     fall=$line
  meas tran valid_rise_$line   when v(valid)=0.9   rise=$line
end
foreach sample 1 2 3
  let at_time = $sample * 110u - 1u
  meas tran code_$sample find code     at=at_time
  meas tran over_$sample find v(over) at=at_time
end
.endc
.end
