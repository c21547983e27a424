Clamp gain from the column to the ramp through the comparator
* ============================================================================
* gain.sp             column-to-ramp gain of the symmetric clamp
* ============================================================================

* The conversion gain of a symmetric clamp is the ratio of the attenuations
* of its two halves, set by the capacitance that each comparator input sees
* to fixed nets. The comparator is driven as in a line, as in the decision
* bench: both clamp halves sample a dark column, the clamp opens with the
* pedestal, park falls, and the column then falls by the line's signal. The
* ramp trip point is found, coarse and then fine, for a dark line and for a
* mid-scale line of 0.21 V, and the post-processor refers the difference of
* the two trip points less the column step to the ramp's 0.5 mV code.
.param ramp0    = 0.9
.param pedestal = 10m
.param signal   = 0
.param tclamp   = 2u
.param tpark    = 3u
.param tsignal  = 3.2u
.param tramp    = 6u
.param tend     = 36u
.param level    = {ramp0 + pedestal}
.param slope    = 25k

* ---------------------------------------------------------------------------
* Supply, bias and trim at code 16
* ---------------------------------------------------------------------------
vsupply  vdd      0      {vdd}
iref     vdd      iref   2u
vref     refsrc   0      1.25
rref     refsrc   vref   1k
vbt3     bt3src   0      {vdd}
rbt3     bt3src   bt3    1k
rbt0     bt0      0      1k
rbt1     bt1      0      1k
rbt2     bt2      0      1k
vot4     ot4src   0      {vdd}
rot4     ot4src   ot4    1k
rot0     ot0      0      1k
rot1     ot1      0      1k
rot2     ot2      0      1k
rot3     ot3      0      1k

* ---------------------------------------------------------------------------
* Column, clamp and park
* ---------------------------------------------------------------------------
* A dark level behind the pixel's follower impedance, on the line's 0.7 pF,
* carrying the bias sink's current, falling by the signal in 1 us.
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
save v(out) v(ramp) v(col) v(vdd)
echo "* gain.sp: ramp trip points and column levels" > gain.dat

* the dark line first, then the mid-scale one
let index = 0
foreach step 0 0.21
  alterparam signal = $step
  alterparam level = 0.91
  alterparam slope = 25k
  reset

  * coarse trip point at 25 mV/us
  tran 2n 36u
  let half = 0.5*v(vdd)[0]
  let trip = -1
  meas tran trip find v(ramp) when v(out)=half rise=1 from=6u
  if trip < 0
    echo "error: no coarse trip point for a column step of $step V"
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
  let when = -1
  meas tran trip find v(ramp) when v(out)=half rise=1 from=6.1u
  meas tran when when v(out)=half rise=1 from=6.1u
  if trip < 0
    echo "error: no fine trip point for a column step of $step V"
    quit 1
  end
  meas tran column find v(col) at=$&when
  if index = 0
    echo "trip_dark = $&trip" >> gain.dat
    echo "column_dark = $&column" >> gain.dat
  else
    echo "trip_mid = $&trip" >> gain.dat
    echo "column_mid = $&column" >> gain.dat
  end
  let index = index + 1
end
.endc
.end
