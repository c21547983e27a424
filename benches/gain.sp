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
*
* A full-scale line of 0.45 V gives the gate difference at the trip at the
* bottom of the input range, and dark lines at trim codes 0 and 31 give the
* pair's drain-source voltages at the top of the range, where they are
* smallest. Code 31 moves the trip above the pedestal, so its coarse ramp
* starts 30 mV higher.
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
.param code     = 16

* ---------------------------------------------------------------------------
* Supply, bias and trim, code 16 unless a line sets it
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
vot0     ot0src   0      {vdd*(floor(code/1)-2*floor(code/2))}
vot1     ot1src   0      {vdd*(floor(code/2)-2*floor(code/4))}
vot2     ot2src   0      {vdd*(floor(code/4)-2*floor(code/8))}
vot3     ot3src   0      {vdd*(floor(code/8)-2*floor(code/16))}
vot4     ot4src   0      {vdd*floor(code/16)}
rot0     ot0src   ot0    1k
rot1     ot1src   ot1    1k
rot2     ot2src   ot2    1k
rot3     ot3src   ot3    1k
rot4     ot4src   ot4    1k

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
save v(out) v(ramp) v(col) v(vdd) v(inp) v(inn) v(outa) v(outb) v(xcomp.tail)
echo "* gain.sp: ramp trip points, column levels, gate differences and pair drain-source voltages" > gain.dat

* dark and mid-scale lines, a full-scale line, then dark lines at the end codes
let index = 0
foreach line dark mid full dark_code0 dark_code31
  let step = 0
  let trimcode = 16
  let coarse = 0.91
  if index = 1
    let step = 0.21
  end
  if index = 2
    let step = 0.45
  end
  if index = 3
    let trimcode = 0
  end
  if index = 4
    let trimcode = 31
    let coarse = 0.94
  end
  set stepv = "$&step"
  set codev = "$&trimcode"
  set coarsev = "$&coarse"
  alterparam signal = $stepv
  alterparam code = $codev
  alterparam level = $coarsev
  alterparam slope = 25k
  reset

  * coarse trip point at 25 mV/us
  tran 2n 36u
  let half = 0.5*v(vdd)[0]
  let trip = -1
  meas tran trip find v(ramp) when v(out)=half rise=1 from=6u
  if trip < 0
    echo "error: no coarse trip point for the $line line"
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
    echo "error: no fine trip point for the $line line"
    quit 1
  end
  if when < 0
    echo "error: no fine trip time for the $line line"
    quit 1
  end

  * levels at the trip; a failed find keeps the sentinel and is refused
  let gate = v(inp) - v(inn)
  let drain_a = v(outa) - v(xcomp.tail)
  let drain_b = v(outb) - v(xcomp.tail)
  let column = -1
  let difference = -1
  let vds_a = -1
  let vds_b = -1
  meas tran column find v(col) at=$&when
  meas tran difference find gate at=$&when
  meas tran vds_a find drain_a at=$&when
  meas tran vds_b find drain_b at=$&when
  if column < 0
    echo "error: no column level at the trip of the $line line"
    quit 1
  end
  if difference < -0.5
    echo "error: no gate difference at the trip of the $line line"
    quit 1
  end
  if vds_a < 0
    echo "error: no drain-source voltage of M1 at the trip of the $line line"
    quit 1
  end
  if vds_b < 0
    echo "error: no drain-source voltage of M2 at the trip of the $line line"
    quit 1
  end
  if index = 0
    echo "trip_dark = $&trip" >> gain.dat
    echo "column_dark = $&column" >> gain.dat
    echo "gate_dark = $&difference" >> gain.dat
  end
  if index = 1
    echo "trip_mid = $&trip" >> gain.dat
    echo "column_mid = $&column" >> gain.dat
  end
  if index = 2
    echo "gate_full = $&difference" >> gain.dat
  end
  echo "vds_m1_$line = $&vds_a" >> gain.dat
  echo "vds_m2_$line = $&vds_b" >> gain.dat
  let index = index + 1
end
.endc
.end
