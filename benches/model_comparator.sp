Comparator offset, trim step and common-mode shift for the model
* ============================================================================
* model_comparator.sp comparator block runs for the model, template
* ============================================================================
.include "@HEADER@"
.include "@NETLIST@"

* ----------------------------------------------------------------------------
* Tester levels and timing
* ----------------------------------------------------------------------------
* The trim bench's line read: the clamp opens at 3.2 us with a 30 mV
* pedestal, park falls at 4.2 us and the ramp falls at 2 mV/us from 5.2 us.
* For the common-mode run the pixel takes a light pulse after the clamp
* opens, and the ramp steps down by @DROP@ V at 5.0 us to meet the column.
.param ramp0=0.9 pedestal=30m slope=2k drop=@DROP@ light=@LIGHT@
.param release=3.2u park_end=4.2u start=5.2u stop=35.2u

Vsupply  vdd      0       {vdd}
Iref     vdd      iref    2u
Vdrain   rdsrc    0       0.65
Rdrain   rdsrc    vrd     100
Vreference refsrc 0       1.25
Rreference refsrc vref    1k

* ----------------------------------------------------------------------------
* Trim pins, bias code 8
* ----------------------------------------------------------------------------
Vhigh    high     0       {vdd}
Rbt3     high     bt3     1k
Rbt0     bt0      0       1k
Rbt1     bt1      0       1k
Rbt2     bt2      0       1k
Vot0     ot0src   0       {@OT0@*vdd}
Vot1     ot1src   0       {@OT1@*vdd}
Vot2     ot2src   0       {@OT2@*vdd}
Vot3     ot3src   0       {@OT3@*vdd}
Vot4     ot4src   0       {@OT4@*vdd}
Rot0     ot0src   ot0     1k
Rot1     ot1src   ot1     1k
Rot2     ot2src   ot2     1k
Rot3     ot3src   ot3     1k
Rot4     ot4src   ot4     1k

* ----------------------------------------------------------------------------
* Pixel on its column
* ----------------------------------------------------------------------------
Vrst     rstsrc   0 pwl(0 0 0.2u 0 0.202u {vdd} 1.2u {vdd} 1.202u 0)
Rrst     rstsrc   rst     500
Rsel     high     sel     500
Cpd      pd       0       5f
Ilight   pd       0       pwl(0 0 4.3u 0 4.31u {light} 4.9u {light} 4.91u 0)
Xpixel   vdd 0 vrd rst sel pd col                    pixel
Xline    col vrd 0                                   column_line

* ----------------------------------------------------------------------------
* Clamp, park and ramp
* ----------------------------------------------------------------------------
Vclamp   clampsrc 0 pwl(0 {vdd} {release} {vdd} {release+2n} 0)
Rclamp   clampsrc clamp   500
Vpark    parksrc  0 pwl(0 {vdd} {park_end} {vdd} {park_end+2n} 0)
Rpark    parksrc  park    500
Vramp    rampsrc  0 pwl(0 {ramp0} {release} {ramp0} {release+0.2u} {ramp0+pedestal}
+                       {start-0.2u} {ramp0+pedestal} {start} {ramp0+pedestal-drop}
+                       {stop} {ramp0+pedestal-drop-slope*(stop-start)})
Rramp    rampsrc  ramp    1k

* ----------------------------------------------------------------------------
* Column bias, clamp, comparator, trim and synchroniser
* ----------------------------------------------------------------------------
Xbias    vdd 0 iref col vbn bt0 bt1 bt2 bt3          column_bias
Xclamp   vdd 0 clamp vref col ramp inp inn           clamp
Xcomp    vdd 0 vbn park inp inn outa outb out        comparator
Xtrim    vdd 0 vbn outa outb ot0 ot1 ot2 ot3 ot4     offset_trim
Vclock   clk      0       0
Xflop    clk out 0 0 vdd vdd q                       sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
option gmin=1e-14
save v(out) v(ramp) v(col) v(inn) v(vdd)
tran 5n 35.2u
let half = 0.5*v(vdd)[0]
meas tran ramp_clamped find v(ramp) at=3u
meas tran col_clamped find v(col) at=3u
meas tran inn_clamped find v(inn) at=3u
meas tran ramp_pedestal find v(ramp) at=4.1u
meas tran inn_pedestal find v(inn) at=4.1u
meas tran out_start find v(out) at=5.15u
meas tran trip_time when v(out)=half rise=1 from=5.2u
meas tran ramp_trip find v(ramp) at=$&trip_time
meas tran col_trip find v(col) at=$&trip_time
print ramp_clamped col_clamped inn_clamped ramp_pedestal inn_pedestal out_start
print trip_time ramp_trip col_trip
.endc

.end
