Column current and comparator offset at one trim setting
* ============================================================================
* trim_column.sp      trim deck template, filled per run
* ============================================================================

.include "{header}"
.include "{netlist}"

* ---------------------------------------------------------------------------
* Trim codes (the only lines that change between runs of one sample)
* ---------------------------------------------------------------------------
.param bt0={bt0} bt1={bt1} bt2={bt2} bt3={bt3}
.param ot0={ot0} ot1={ot1} ot2={ot2} ot3={ot3} ot4={ot4}

* ---------------------------------------------------------------------------
* Tester levels and timing
* ---------------------------------------------------------------------------
.param dark=0.5 ramp0=0.9 pedestal=30m slope=2k
.param release=2u start=3u stop=33u

vsupply  vdd     0       {{vdd}}
iref     vdd     iref    2u
vreference refsrc 0      1.3
rreference refsrc vref   1k

* code pins through 1k, as driven by static registers
vbit0    bt0src  0  {{bt0*vdd}}
vbit1    bt1src  0  {{bt1*vdd}}
vbit2    bt2src  0  {{bt2*vdd}}
vbit3    bt3src  0  {{bt3*vdd}}
rbit0    bt0src  bt0 1k
rbit1    bt1src  bt1 1k
rbit2    bt2src  bt2 1k
rbit3    bt3src  bt3 1k
voff0    ot0src  0  {{ot0*vdd}}
voff1    ot1src  0  {{ot1*vdd}}
voff2    ot2src  0  {{ot2*vdd}}
voff3    ot3src  0  {{ot3*vdd}}
voff4    ot4src  0  {{ot4*vdd}}
roff0    ot0src  ot0 1k
roff1    ot1src  ot1 1k
roff2    ot2src  ot2 1k
roff3    ot3src  ot3 1k
roff4    ot4src  ot4 1k

* column held at a dark level, its current read in vsense
vdark    darksrc 0       {{dark}}
vsense   darksrc colm    0
rcolumn  colm    col     10k
ccolumn  col     0       0.7p

* clamp released as in a line read, then the tester ramp
vclamp   clampsrc 0 pwl(0 {{vdd}} {{release}} {{vdd}} {{release+5n}} 0)
rclamp   clampsrc clamp  1k
vramp    rampsrc 0 pwl(0 {{ramp0}} {{release+0.5u}} {{ramp0}} {{release+0.51u}} {{ramp0+pedestal}}
+                      {{start}} {{ramp0+pedestal}} {{stop}} {{ramp0+pedestal-slope*(stop-start)}})
rramp    rampsrc ramp    1k

* ---------------------------------------------------------------------------
* Column bias, clamp, comparator and trim
* ---------------------------------------------------------------------------
xbias    vdd 0 iref col vbn bt0 bt1 bt2 bt3          column_bias
xclamp   vdd 0 clamp vref col ramp inp inn          clamp
xcomp    vdd 0 vbn inp inn outa outb out            comparator
xtrim    vdd 0 vbn outa outb ot0 ot1 ot2 ot3 ot4    offset_trim
cflop    out 0 2f

.control
set num_threads=1
save v(out) v(ramp) i(vsense) v(vdd)
tran 5n 33u
let half = 0.5*v(vdd)[0]
meas tran column_a find i(vsense) at=1.5u
meas tran ramp_clamped find v(ramp) at=1.5u
meas tran out_start find v(out) at=2.95u
meas tran ramp_trip find v(ramp) when v(out)=half rise=1 from=3u
print column_a ramp_clamped out_start ramp_trip
print @m.xcomp.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto] @m.xcomp.xm2.msky130_fd_pr__nfet_01v8_lvt[delvto] @m.xbias.xmr.msky130_fd_pr__nfet_01v8[delvto] @m.xtrim.xmu4.msky130_fd_pr__nfet_01v8[delvto]
.endc
.end
