Column current and comparator offset at one trim setting
* ============================================================================
* trim_column.sp      trim deck template, filled per run
* ============================================================================

.include "@HEADER@"
.include "@NETLIST@"

* ---------------------------------------------------------------------------
* Trim codes (the only lines that change between runs of one sample)
* ---------------------------------------------------------------------------
.param bt0=@BT0@ bt1=@BT1@ bt2=@BT2@ bt3=@BT3@
.param ot0=@OT0@ ot1=@OT1@ ot2=@OT2@ ot3=@OT3@ ot4=@OT4@

* ---------------------------------------------------------------------------
* Tester levels and timing, as in a line read
* ---------------------------------------------------------------------------
* The clamp opens at 3.2 us with the pedestal, park falls 1 us later and the
* tester ramp falls at 2 mV/us from 5.2 us. The 30 mV pedestal leaves a
* window of -30 to +30 mV for the untrimmed offset.
.param ramp0=0.9 pedestal=30m slope=2k
.param release=3.2u park_end=4.2u start=5.2u stop=35.2u

vsupply  vdd     0       {vdd}
iref     vdd     iref    2u
vdrain   rdsrc   0       0.65
rdrain   rdsrc   vrd     100
vreference refsrc 0      1.25
rreference refsrc vref   1k

* code pins through 1k, as driven by static registers
vbit0    bt0src  0  {bt0*vdd}
vbit1    bt1src  0  {bt1*vdd}
vbit2    bt2src  0  {bt2*vdd}
vbit3    bt3src  0  {bt3*vdd}
rbit0    bt0src  bt0 1k
rbit1    bt1src  bt1 1k
rbit2    bt2src  bt2 1k
rbit3    bt3src  bt3 1k
voff0    ot0src  0  {ot0*vdd}
voff1    ot1src  0  {ot1*vdd}
voff2    ot2src  0  {ot2*vdd}
voff3    ot3src  0  {ot3*vdd}
voff4    ot4src  0  {ot4*vdd}
roff0    ot0src  ot0 1k
roff1    ot1src  ot1 1k
roff2    ot2src  ot2 1k
roff3    ot3src  ot3 1k
roff4    ot4src  ot4 1k

* ---------------------------------------------------------------------------
* Dark pixel on its column, so the column sits at a dark line's level
* ---------------------------------------------------------------------------
vrst     rstsrc  0 pwl(0 0 0.2u 0 0.202u {vdd} 1.2u {vdd} 1.202u 0)
rrst     rstsrc  rst     500
vsel     selsrc  0       {vdd}
rsel     selsrc  sel     500
cpd      pd      0       5f
xpixel   vdd 0 vrd rst sel pd col                    pixel
xline    col vrd 0                                   column_line

* the column current is read in vsense, between the column and its sink
vsense   col     colsink 0

* ---------------------------------------------------------------------------
* Clamp, park and the tester ramp
* ---------------------------------------------------------------------------
vclamp   clampsrc 0 pwl(0 {vdd} {release} {vdd} {release+2n} 0)
rclamp   clampsrc clamp  500
vpark    parksrc  0 pwl(0 {vdd} {park_end} {vdd} {park_end+2n} 0)
rpark    parksrc  park   500
vramp    rampsrc 0 pwl(0 {ramp0} {release} {ramp0} {release+0.2u} {ramp0+pedestal}
+                      {start} {ramp0+pedestal} {stop} {ramp0+pedestal-slope*(stop-start)})
rramp    rampsrc ramp    1k

* ---------------------------------------------------------------------------
* Column bias, clamp, comparator and trim
* ---------------------------------------------------------------------------
xbias    vdd 0 iref colsink vbn bt0 bt1 bt2 bt3      column_bias
xclamp   vdd 0 clamp vref col ramp inp inn           clamp
xcomp    vdd 0 vbn park inp inn outa outb out        comparator
xtrim    vdd 0 vbn outa outb ot0 ot1 ot2 ot3 ot4     offset_trim
vclock   clk     0       0
xflop    clk out 0 0 vdd vdd q                       sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
* The default gmin of 1 pS discharges the dark photodiode at 0.6 pA.
option gmin=1e-14
save v(out) v(ramp) v(col) i(vsense) v(vdd)
tran 5n 35.2u
let half = 0.5*v(vdd)[0]
meas tran column_a find i(vsense) at=3u
meas tran column_v find v(col) at=3u
meas tran ramp_clamped find v(ramp) at=3u
meas tran out_start find v(out) at=5.15u
meas tran ramp_trip find v(ramp) when v(out)=half rise=1 from=5.2u
print column_a column_v ramp_clamped out_start ramp_trip
* The mismatch draw is fingerprinted on blocks that are never drawn, whose
* device names survive extraction.
print @m.xbias.xmr.msky130_fd_pr__nfet_01v8[delvto] @m.xbias.xms.msky130_fd_pr__nfet_01v8[delvto] @m.xclamp.xmnp.msky130_fd_pr__nfet_01v8[delvto] @m.xclamp.xmnn.msky130_fd_pr__nfet_01v8[delvto]
.endc
.end
