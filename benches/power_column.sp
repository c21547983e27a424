Column power over one mid-scale line, logic in d_cosim
* ============================================================================
* power_column.sp     column supply over one line, template
* ============================================================================
.include "@HEADER@"
.include "@NETLIST@"
.include "@COLUMN@"

.param tclock   = 100n
.param tfirst   = 1u
.param mid      = 150p
.param vramp0   = 0.9
.param pedestal = 10m
.param probe_dip = 518m
.param slope    = {0.5m/tclock}

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
* The bench reference current is drawn from vdd, so it counts in i(vdd).
Vdd      vdd         0      {vdd}
Iref     vdd         iref   2u
Vvrd     vrd_drive   0      0.65
Rvrd     vrd_drive   vrd    100
Vvref    vref_drive  0      1.25
Rvref    vref_drive  vref   1k

* ----------------------------------------------------------------------------
* Clock, reset, line start and exposure of 10 us
* ----------------------------------------------------------------------------
Vclk     clk_drive   0      pulse(0 {vdd} 50n 2n 2n {tclock/2-2n} {tclock})
Rclk     clk_drive   clk    50
Vrstn    rstn_drive  0      pwl(0 0 300n 0 302n {vdd})
Rrstn    rstn_drive  rst_n  1k
Vstart   start_drive 0      pwl(0 0 {tfirst-25n} 0 {tfirst-23n} {vdd} {tfirst+175n} {vdd} {tfirst+177n} 0)
Rstart   start_drive start  1k
Vhigh    high        0      {vdd}
Vlow     low         0      0

* ----------------------------------------------------------------------------
* Trim pins at bias code 8 and offset code 16
* ----------------------------------------------------------------------------
Rbt3     high        bt3    1k
Rbt0     bt0         0      1k
Rbt1     bt1         0      1k
Rbt2     bt2         0      1k
Rot4     high        ot4    1k
Rot0     ot0         0      1k
Rot1     ot1         0      1k
Rot2     ot2         0      1k
Rot3     ot3         0      1k

* ----------------------------------------------------------------------------
* Column logic and shared counter
* ----------------------------------------------------------------------------
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)
.model logic d_cosim simulation="ivlng" sim_args=["@COSIM@"]

Ain      [clk rst_n start low low low low high low high low cmp_s1]
+        [d_clk d_rst_n d_start d_exp7 d_exp6 d_exp5 d_exp4 d_exp3 d_exp2 d_exp1 d_exp0 d_cmp_s1] to_logic
Alogic   [d_clk d_rst_n d_start d_exp7 d_exp6 d_exp5 d_exp4 d_exp3 d_exp2 d_exp1 d_exp0 d_cmp_s1]
+        [d_sel d_rst d_clamp d_park d_probe d_convert d_strobe d_valid d_over
+         d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] logic
Aout     [d_sel d_rst d_clamp d_park d_probe d_convert d_strobe d_valid
+         d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+        [sel_drive rst_drive clamp_drive park_drive probe convert strobe valid_out
+         code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] from_logic

Rsel     sel_drive   sel    500
Rrst     rst_drive   rst    500
Rclamp   clamp_drive clamp  500
Rpark    park_drive  park   500

Bcode    code 0 V = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
+        + 32*v(code5) + 64*v(code6) + 128*v(code7) + 256*v(code8) + 512*v(code9)) / {vdd}

* ----------------------------------------------------------------------------
* Shared ramp generator model
* ----------------------------------------------------------------------------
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
* Photodiode under mid-scale light
* ----------------------------------------------------------------------------
Rstrobe  strobe   led    10k
Cled     led      0      2p
Bphoto   pd 0 I = {mid} * v(led) / {vdd}
Cpd      pd 0 5f

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------
Xcolumn  vdd 0 vrd vref iref ramp clk rst sel clamp park pd
+        bt0 bt1 bt2 bt3 ot0 ot1 ot2 ot3 ot4 cmp_s1 column

* The clamp is open while the logic is in reset, so the comparator inputs
* start at vref, where the line's clamp puts them.
.ic v(xcolumn.inp)=1.25 v(xcolumn.inn)=1.25

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------
.control
set num_threads=1
option gmin=1e-14
save i(vdd) v(vdd) v(convert) v(valid_out) v(code)
tran 2n 122u

meas tran supply find v(vdd) at=1u
let half = supply / 2
meas tran convert_rise when v(convert)=$&half rise=1
meas tran convert_fall when v(convert)=$&half fall=1
meas tran column_current avg i(vdd) from=$&convert_rise to=$&convert_fall
let read_at = convert_fall + 1u
meas tran line_code find v(code) at=$&read_at
meas tran line_valid find v(valid_out) at=$&read_at
let column_uw = abs(column_current) * supply * 1e6
let line_valid = line_valid / supply
print convert_rise convert_fall line_code line_valid column_uw
.endc
.end
