column logic as kit cells: reset, start and the first clocks of a line at tt
* ============================================================================
* logic_cells.sp        synthesised column logic on transistors
* ============================================================================
* Run from the repository root after the logic build.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/logic/column_logic.spice

.param vdd = 1.8
.temp 27

* ----------------------------------------------------------------------------
* Bench sources, 1 kOhm each
* ----------------------------------------------------------------------------
vdd    vdd          0 {vdd}
vclk   clk_source   0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst_n rst_n_source 0 pwl(0 0 230n 0 231n {vdd})
vstart start_source 0 pwl(0 0 300n 0 301n {vdd} 400n {vdd} 401n 0)
vlow   low          0 0

rclk   clk_source   clk   1k
rrst_n rst_n_source rst_n 1k
rstart start_source start 1k

xlogic clk rst_n start low low low low low low low low low
+      low low low low low low low low low low
+      sel rst clamp park probe convert strobe code_0 code_1 code_2 code_3 code_4 code_5 code_6
+      code_7 code_8 code_9 valid over vdd 0 column_logic_cells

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
save sel rst clamp park probe convert strobe valid over code_0 code_9 vdd#branch
tran 1n 0.7u
meas tran sel_rise      when v(sel)=0.9     rise=1
meas tran rst_rise      when v(rst)=0.9     rise=1
meas tran clamp_rise    when v(clamp)=0.9   rise=1
meas tran park_rise     when v(park)=0.9    rise=1
meas tran probe_level   find v(probe)       at=0.65u
meas tran convert_level find v(convert)     at=0.65u
meas tran strobe_level  find v(strobe)      at=0.65u
meas tran valid_level   find v(valid)       at=0.65u
meas tran over_level    find v(over)        at=0.65u
meas tran code_0_level  find v(code_0)      at=0.65u
meas tran code_9_level  find v(code_9)      at=0.65u
meas tran idle_current  avg  i(vdd)         from=0.1u to=0.3u
.endc
.end
