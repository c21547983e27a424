Comparator decision delay at 5 mV overdrive through the released clamp
* ============================================================================
* decision.sp         comparator decision delay at 5 mV overdrive
* ============================================================================

* The comparator is driven as in a line: both clamp halves sample a dark
* column, the clamp opens with the pedestal, park falls, and the column then
* falls 0.5 V as a bright pixel does, which leaves the comparator 0.5 V on
* its low side. The ramp then falls to the trip point in three runs: a coarse
* ramp, a fine ramp, and a step to 5 mV past the fine trip point. This is
* done at code 16 and again at the slowest code of the trim load record.
.param ramp0    = 0.9
.param pedestal = 10m
.param signal   = 0.5
.param tclamp   = 2u
.param tpark    = 3u
.param tsignal  = 3.2u
.param tramp    = 6u
.param tend     = 36u
.param level    = {ramp0 + pedestal}
.param slope    = 25k

* ---------------------------------------------------------------------------
* Supply, bias and trim code
* ---------------------------------------------------------------------------
.param code = 16
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}

vsupply  vdd      0      {vdd}
iref     vdd      iref   2u
vref     refsrc   0      1.25
rref     refsrc   vref   1k
vbt3     bt3src   0      {vdd}
rbt3     bt3src   bt3    1k
rbt0     bt0      0      1k
rbt1     bt1      0      1k
rbt2     bt2      0      1k
vot0     ot0src   0      {vdd*bit0}
rot0     ot0src   ot0    1k
vot1     ot1src   0      {vdd*bit1}
rot1     ot1src   ot1    1k
vot2     ot2src   0      {vdd*bit2}
rot2     ot2src   ot2    1k
vot3     ot3src   0      {vdd*bit3}
rot3     ot3src   ot3    1k
vot4     ot4src   0      {vdd*bit4}
rot4     ot4src   ot4    1k

* ---------------------------------------------------------------------------
* Column, clamp and park
* ---------------------------------------------------------------------------
* The column is a dark level behind the pixel's follower impedance, on the
* line's 0.7 pF, carrying the bias sink's current.
vcolumn  colsrc   0      pwl(0 0.7 {tsignal} 0.7 {tsignal+1u} {0.7-signal})
rcolumn  colsrc   col    20k
ccolumn  col      0      0.7p
vclamp   clampsrc 0      pwl(0 {vdd} {tclamp} {vdd} {tclamp+2n} 0)
rclamp   clampsrc clamp  500
vpark    parksrc  0      pwl(0 {vdd} {tpark} {vdd} {tpark+2n} 0)
rpark    parksrc  park   500

* The ramp steps to level at tramp and falls from there at slope.
vramp    rampsrc  0      pwl(0 {ramp0} {tclamp} {ramp0} {tclamp+30n} {ramp0+pedestal}
+                            {tramp} {ramp0+pedestal} {tramp+2n} {level}
+                            {tend} {level-slope*(tend-tramp-2n)})
rramp    rampsrc  ramp   1k

xbias    vdd 0 iref col vbn bt0 bt1 bt2 bt3                 column_bias
xclamp   vdd 0 clamp vref col ramp inp inn                  clamp
xcomp    vdd 0 vbn park inp inn outa outb out               comparator
xtrim    vdd 0 vbn outa outb ot0 ot1 ot2 ot3 ot4            offset_trim
vclock   clk      0      0
xflop    clk out 0 0 vdd vdd q                              sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(out) v(ramp) v(vdd)

* Code 10 is the slowest in the trim load record at tt, where the outb load
* stays within 1 % over the codes.
let index = 0
foreach trim 16 10
  alterparam code = $trim
  alterparam level = 0.91
  alterparam slope = 25k
  reset

  * coarse trip point
  tran 2n 36u
  let half = 0.5*v(vdd)[0]
  let trip = -1
  meas tran trip find v(ramp) when v(out)=half rise=1 from=6u
  if trip < 0
    echo "error: no coarse trip point at code $trim"
    quit 1
  end
  let start = trip + 5m
  set startv = "$&start"

  * fine trip point, 1 mV/us from 5 mV above the coarse one
  alterparam level = $startv
  alterparam slope = 1k
  reset
  tran 2n 26u
  let half = 0.5*v(vdd)[0]
  let trip = -1
  meas tran trip find v(ramp) when v(out)=half rise=1 from=6.1u
  if trip < 0
    echo "error: no fine trip point at code $trim"
    quit 1
  end
  if index = 0
    echo trip_v = $&trip
  else
    echo trip_worst_v = $&trip
  end

  * step from 0.5 V below the trip point to 5 mV past it
  let target = trip - 5m
  set targetv = "$&target"
  alterparam level = $targetv
  alterparam slope = 0
  reset
  tran 1n 9u
  let half = 0.5*v(vdd)[0]
  let top = -1
  meas tran top find v(ramp) at=5.9u
  if top < 0
    echo "error: no ramp level before the step at code $trim"
    quit 1
  end
  let middle = (top + $targetv) / 2
  set middlev = "$&middle"
  let delay = -1
  meas tran delay trig v(ramp) val=$middlev fall=1 td=5.9u targ v(out) val=half rise=1 td=5.9u
  if delay < 0
    echo "error: output never rose after the step at code $trim"
    quit 1
  end
  let delay_ns = delay*1e9
  if index = 0
    echo delay_ns = $&delay_ns
  else
    echo delay_worst_ns = $&delay_ns
  end
  let index = index + 1
end
.endc
.end
