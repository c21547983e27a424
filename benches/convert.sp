Whole column converting dark, top-of-range, mid-scale and over-range lines
* ============================================================================
* convert.sp          whole column with its logic in d_cosim
* ============================================================================
.include ../cells/column.spice

.param tclock   = 100n
.param tline    = 124u
.param tfirst   = 1u
.param exposure = 10
.param dark     = 0
.param mid      = 150p
.param top      = 500p
.param bright   = 1.5n
.param vramp0   = 0.9
.param pedestal = 10m
.param probe_dip = 518m
.param slope    = {0.5m/tclock}

* The logic drops sel on the clock that ends the conversion, and the keeper
* then pulls the column up, so the end of the drift is read two clocks
* before that edge, at the clock phase of its start.
.param conversion = 1024
.param read_before = 2
.csparam tclock = {tclock}
.csparam tlast = {(conversion - read_before) * tclock}
.csparam read_before = {read_before}

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
Vdd      vdd         0      {vdd}
Vvrd     vrd_drive   0      0.65
Rvrd     vrd_drive   vrd    100
Vvref    vref_drive  0      1.25
Rvref    vref_drive  vref   1k
Iref     vdd         iref   2u

* ----------------------------------------------------------------------------
* Clock, reset and line starts
* ----------------------------------------------------------------------------
Vclk     clk_drive   0      pulse(0 {vdd} 50n 2n 2n {tclock/2-2n} {tclock})
Rclk     clk_drive   clk    50
Vrstn    rstn_drive  0      pwl(0 0 300n 0 302n {vdd})
Rrstn    rstn_drive  rst_n  1k
Vstart   start_drive 0      pulse(0 {vdd} {tfirst-25n} 2n 2n 200n {tline})
Rstart   start_drive start  1k

* exposure of 10 us (binary 00001010)
Vexp1    exp1_drive  0      {vdd}
Vexp3    exp3_drive  0      {vdd}
Rexp1    exp1_drive  exp1   1k
Rexp3    exp3_drive  exp3   1k
Rexp0    exp0        0      1k
Rexp2    exp2        0      1k
Rexp4    exp4        0      1k
Rexp5    exp5        0      1k
Rexp6    exp6        0      1k
Rexp7    exp7        0      1k

* ----------------------------------------------------------------------------
* Static trim pins
* ----------------------------------------------------------------------------
* Bias code 8 for every line. The offset code is 16 for the first five lines,
* then 14 and 18 so that the last two dark lines see a residual offset of
* each sign. Codes change early in the done phase, because the trim switches
* kick vbn and so the column current.
Vbt3     bt3_drive   0      {vdd}
Rbt3     bt3_drive   bt3    1k
Rbt0     bt0         0      1k
Rbt1     bt1         0      1k
Rbt2     bt2         0      1k

.param tswap5 = {tfirst + 5*tline - 6u}
.param tswap6 = {tfirst + 6*tline - 6u}
Vot1     ot1_drive   0      pwl(0 0 {tswap5} 0 {tswap5+2n} {vdd})
Vot2     ot2_drive   0      pwl(0 0 {tswap5} 0 {tswap5+2n} {vdd} {tswap6} {vdd} {tswap6+2n} 0)
Vot3     ot3_drive   0      pwl(0 0 {tswap5} 0 {tswap5+2n} {vdd} {tswap6} {vdd} {tswap6+2n} 0)
Vot4     ot4_drive   0      pwl(0 {vdd} {tswap5} {vdd} {tswap5+2n} 0 {tswap6} 0 {tswap6+2n} {vdd})
Rot1     ot1_drive   ot1    1k
Rot2     ot2_drive   ot2    1k
Rot3     ot3_drive   ot3    1k
Rot4     ot4_drive   ot4    1k
Rot0     ot0         0      1k

* ----------------------------------------------------------------------------
* Column logic and shared counter
* ----------------------------------------------------------------------------
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/column_logic_cosim.vvp"]

Ain      [clk rst_n start exp7 exp6 exp5 exp4 exp3 exp2 exp1 exp0 cmp_s1]
+        [d_clk d_rst_n d_start d_exp7 d_exp6 d_exp5 d_exp4 d_exp3 d_exp2 d_exp1 d_exp0 d_cmp_s1] to_logic
Alogic   [d_clk d_rst_n d_start d_exp7 d_exp6 d_exp5 d_exp4 d_exp3 d_exp2 d_exp1 d_exp0 d_cmp_s1]
+        [d_sel d_rst d_clamp d_park d_probe d_convert d_strobe d_valid d_over
+         d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] logic
Aout     [d_sel d_rst d_clamp d_park d_convert d_valid d_over
+         d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+        [sel_drive rst_drive clamp_drive park_drive convert valid_out over_out
+         code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] from_logic
Aprobe   [d_probe] [probe] from_logic
Astrobe  [d_strobe] [strobe] from_logic

* the logic's output cells drive the column through their own resistance
Rsel     sel_drive   sel    500
Rrst     rst_drive   rst    500
Rclamp   clamp_drive clamp  500
Rpark    park_drive  park   500

Bcode    code 0 V = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
+        + 32*v(code5) + 64*v(code6) + 128*v(code7) + 256*v(code8) + 512*v(code9)) / {vdd}

* ----------------------------------------------------------------------------
* Shared ramp generator model
* ----------------------------------------------------------------------------
* A pedestal of 10 mV that rises as the clamp opens, and a fall of 0.5 mV per
* clock while convert is high, from an integrator that the clamp resets.
* While probe is high the ramp stands 518 mV below the pedestal, 12 codes
* beyond the full-scale end, and settles there through the same 30 ns as the
* pedestal.
Bpedestal ped_raw 0  V = {pedestal} * (1 - v(clamp_drive) / {vdd})
Rpedestal ped_raw ped 10k
Cpedestal ped     0   3p
Bfall     0 fall     I = {slope} * 1n * (v(convert) > {vdd/2} ? 1 : 0) - 1e-2 * v(fall) * v(clamp_drive) / {vdd}
Cfall     fall     0   1n
Rfall     fall     0   1T
Bprobe    probe_raw 0 V = {probe_dip} * v(probe) / {vdd}
Rprobe    probe_raw dip 10k
Cprobe    dip       0   3p
Bramp     ramp_drive 0 V = {vramp0} + v(ped) - v(fall) - v(dip)
Rramp     ramp_drive ramp 1k

* ----------------------------------------------------------------------------
* Photodiode and strobed light
* ----------------------------------------------------------------------------
* The light follows the strobe through the LED's own 20 ns response. Its level
* steps once per line: dark, top of range, near the top, mid-scale,
* over-range, dark, dark.
.param tl1 = {tfirst + tline - 1u}
.param tl2 = {tfirst + 2*tline - 1u}
.param tl3 = {tfirst + 3*tline - 1u}
.param tl4 = {tfirst + 4*tline - 1u}
.param tl5 = {tfirst + 5*tline - 1u}
Vlight   light 0  pwl(0 {dark} {tl1} {dark} {tl1+1n} {top} {tl3} {top} {tl3+1n} {mid}
+                     {tl4} {mid} {tl4+1n} {bright} {tl5} {bright} {tl5+1n} {dark})
Rstrobe  strobe   led    10k
Cled     led      0      2p
Bphoto   pd 0 I = v(light) * v(led) / {vdd} * v(shutter)
Cpd      pd 0 5f

* The two lines at the top of the range are aimed at codes 1020 and 1000,
* whatever the corner's gain. A shutter closes the light once the column step
* reaches (aim - dark code) codes, counted from the column held as the clamp
* opens and the first line's dark code. It closes over the last 10 mV, slowly
* against the column line's own lag, so the step does not overshoot.
Vaim     aim   0  pwl(0 0 {tl1} 0 {tl1+1n} 1020 {tl2} 1020 {tl2+1n} 1000 {tl3} 1000 {tl3+1n} 0)
.param tdark = {tfirst + tline - 4u}
Bdark    0 dark   I = 0.1 * (v(code) - v(dark)) * (time > {tdark} && time < {tdark + 1u} ? 1 : 0)
Cdark    dark 0   1n
Rdark    dark 0   1T
Bopen    0 open   I = 1m * (v(xcolumn.col) - v(open)) * v(clamp_drive) / {vdd}
Copen    open 0   1p
Ropen    open 0   1T
Bshutter shutter 0 V = v(aim) < 1 ? 1 : max(0, min(1,
+        ((v(aim) - v(dark)) * {0.5m} - v(open) + v(xcolumn.col)) / 10m))

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------
Xcolumn  vdd 0 vrd vref iref ramp clk rst sel clamp park pd
+        bt0 bt1 bt2 bt3 ot0 ot1 ot2 ot3 ot4 cmp_s1 column

* The logic holds the clamp open in reset, so at the operating point the
* comparator inputs float on their capacitors and settle only through gmin.
* They start at vref, where the first line's clamp puts them anyway.
.ic v(xcolumn.inp)=1.25 v(xcolumn.inn)=1.25

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------
.control
set num_threads=1

* The default gmin puts 1 pS on every node, which discharges the photodiode
* at 0.6 pA. Its own junctions leak about 1 fA, and 10 fS leaves 6 fA.
option gmin=1e-14
save i(vdd) v(vdd) v(xcolumn.col) v(xcolumn.xbias.sink_gate) v(xcolumn.cmp) v(ramp) v(code) v(clamp_drive) v(convert) v(probe) v(valid_out) v(over_out)
tran 2n 865u

meas tran supply find v(vdd) at=1u
let half = supply / 2
let codes = vector(7)
let valids = vector(7)
let overs = vector(7)
let steps = vector(7)
let drifts = vector(7)
let margins = vector(7)
let settles = vector(7)
let sinks = vector(7)
let clamped = vector(7)
let exposed = vector(7)
let decided = vector(7)

* line k: clamp opening, probe start, conversion start and end, code in the
* done phase. The column is read just before the clamp opens and just before
* the probe starts, ahead of their kicks. A line whose comparator never rises
* in the conversion is decided at its last count.
let line = 1
while line <= 7
  let index = line - 1
  meas tran topen when v(clamp_drive)=$&half fall=$&line
  meas tran tprobe when v(probe)=$&half rise=$&line
  meas tran tstart when v(convert)=$&half rise=$&line
  meas tran tstop when v(convert)=$&half fall=$&line
  let tbefore = topen - 20n
  let tearlier = topen - 1.02u
  let tafter = tstart + 1u
  let tread = tstop + 1u
  let tlate = tstart + tlast
  let tedge_from = tlate + tclock / 2
  let tedge_to = tlate + (read_before + 1) * tclock
  let tsettle = topen - 1.5u
  let texposed = tprobe - 10n
  meas tran iclamped avg i(vdd) from=$&tsettle to=$&tbefore
  let clamped[index] = abs(iclamped)
  meas tran vopen find v(xcolumn.col) at=$&tbefore
  meas tran vearlier find v(xcolumn.col) at=$&tearlier
  meas tran gopen find v(xcolumn.xbias.sink_gate) at=$&tbefore
  meas tran gearlier find v(xcolumn.xbias.sink_gate) at=$&tearlier
  meas tran vexposed find v(xcolumn.col) at=$&texposed
  meas tran vstart find v(xcolumn.col) at=$&tafter
  meas tran vstop find v(xcolumn.col) at=$&tlate
  let tedge = -1
  meas tran tedge when v(convert)=$&half fall=1 from=$&tedge_from to=$&tedge_to
  if tedge < 0
    echo "error: convert does not fall within three clocks of the drift reading"
    quit 1
  end
  meas tran codeat find v(code) at=$&tread
  meas tran validat find v(valid_out) at=$&tread
  meas tran overat find v(over_out) at=$&tread
  let codes[index] = codeat
  let valids[index] = validat / supply
  let overs[index] = overat / supply
  let steps[index] = vopen - vstart
  let drifts[index] = vstart - vstop
  let margins[index] = (tedge - tlate) / tclock
  let settles[index] = vopen - vearlier
  let sinks[index] = gopen - gearlier
  let exposed[index] = vopen - vexposed
  let tdecide = -1
  meas tran tdecide when v(xcolumn.cmp)=$&half rise=1 from=$&tstart to=$&tstop
  if tdecide < 0
    let decided[index] = vopen - vstop
  else
    meas tran vdecide find v(xcolumn.col) at=$&tdecide
    let decided[index] = vopen - vdecide
  end
  if line = 1
    let ramp_a = tstart + 10u
    let ramp_b = tstart + 60u
    meas tran vramp_a find v(ramp) at=$&ramp_a
    meas tran vramp_b find v(ramp) at=$&ramp_b
  end
  let line = line + 1
end

let ramp_step_mv = (vramp_a - vramp_b) / 500 * 1000
let lsb = ramp_step_mv / 1000
let code_dark = codes[0]
let code_top = codes[1]
let code_near = codes[2]
let code_mid = codes[3]
let code_over = codes[4]
let code_dark_minus = codes[5]
let code_dark_plus = codes[6]
let valid_lines = valids[0] + valids[1] + valids[2] + valids[3] + valids[4] + valids[5] + valids[6]
let over_dark = overs[0]
let over_mid = overs[3]
let over_flag = overs[4]

* code errors against the column step at the decision, from the dark line
let step_mid_mv = (decided[3] - decided[0]) * 1000
let code_error_lsb = abs((codes[3] - codes[0]) - step_mid_mv / ramp_step_mv)
let top_errors = vector(2)
let top_errors[0] = abs((codes[1] - codes[0]) - (decided[1] - decided[0]) / lsb)
let top_errors[1] = abs((codes[2] - codes[0]) - (decided[2] - decided[0]) / lsb)
let top_error_lsb = vecmax(top_errors)
let top_over_lines = overs[1] + overs[2]

* top and over-range lines: column step as the probe starts, and the step
* lost from there to the decision
let step_top_mv = exposed[1] * 1000
let step_near_mv = exposed[2] * 1000
let top_losses = vector(2)
let top_losses[0] = (exposed[1] - decided[1]) / lsb
let top_losses[1] = (exposed[2] - decided[2]) / lsb
let top_loss_lsb = vecmax(top_losses)
let over_step_mv = exposed[4] * 1000

* settling: movement of the column and of the sink's gate over the last
* microsecond before the clamp opens; dark shift: movement from there to the
* start of conversion
let settle_uv = vecmax(abs(settles)) * 1e6
let sink_settle_uv = vecmax(abs(sinks)) * 1e6
let dark_shift_uv = steps[0] * 1e6
let hold_drift_lsb = abs(drifts[3]) / lsb
let drift_read_clocks = vecmin(margins)
let clamp_current_ua = vecmax(clamped) * 1e6

print code_dark code_top code_near code_mid code_over code_dark_minus code_dark_plus
print valid_lines over_dark over_mid over_flag top_over_lines
print ramp_step_mv step_mid_mv settle_uv sink_settle_uv dark_shift_uv hold_drift_lsb clamp_current_ua
print drift_read_clocks
print code_error_lsb top_error_lsb
print step_top_mv step_near_mv top_loss_lsb over_step_mv
.endc

.end
