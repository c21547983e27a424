Whole column power over one line, logic as kit cells
* ============================================================================
* power.sp            column power during conversion, logic on transistors
* ============================================================================
.include ../cells/column.spice
.include ../build/logic/column_logic.spice

.param tclock   = 100n
.param tedge    = 2n
.param exposure = 1
.param light    = 0.25n
.param vramp0   = 0.9
.param pedestal = 10m
.param slope    = {0.5m/tclock}

* start is sampled by the clock edge at tsample, and the RTL raises convert
* 30 clocks plus the exposure later
.param tsample  = 1.05u
.param tconvert = {tsample + (30 + 10*exposure)*tclock}
.csparam tconvert = {tconvert}

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
* The column, the logic and the reference current each have their own source
* at the supply level, so that the budget splits by block.
Vdd      vdd         0      {vdd}
Vlogic   vdd_logic   0      {vdd}
Vsource  vdd_source  0      {vdd}
Iref     vdd_source  iref   2u
Vvrd     vrd_drive   0      0.65
Rvrd     vrd_drive   vrd    100
Vvref    vref_drive  0      1.3
Rvref    vref_drive  vref   1k

* ----------------------------------------------------------------------------
* Clock, reset and line start
* ----------------------------------------------------------------------------
Vclk     clk_drive   0      pulse(0 {vdd} 50n {tedge} {tedge} {tclock/2-tedge} {tclock})
Rclk     clk_drive   clk    50
Vrstn    rstn_drive  0      pwl(0 0 300n 0 302n {vdd})
Rrstn    rstn_drive  rst_n  1k
Vstart   start_drive 0      pwl(0 0 975n 0 977n {vdd} 1175n {vdd} 1177n 0)
Rstart   start_drive start  1k

* exposure of 1 us
Vexp0    exp0_drive  0      {vdd}
Rexp0    exp0_drive  exp0   1k
Rexp1    exp1        0      1k
Rexp2    exp2        0      1k
Rexp3    exp3        0      1k
Rexp4    exp4        0      1k
Rexp5    exp5        0      1k
Rexp6    exp6        0      1k
Rexp7    exp7        0      1k

* ----------------------------------------------------------------------------
* Static trim pins
* ----------------------------------------------------------------------------
Vbt3     bt3_drive   0      {vdd}
Rbt3     bt3_drive   bt3    1k
Rbt0     bt0         0      1k
Rbt1     bt1         0      1k
Rbt2     bt2         0      1k
Vot4     ot4_drive   0      {vdd}
Rot4     ot4_drive   ot4    1k
Rot0     ot0         0      1k
Rot1     ot1         0      1k
Rot2     ot2         0      1k
Rot3     ot3         0      1k

* ----------------------------------------------------------------------------
* Shared counter model
* ----------------------------------------------------------------------------
* Bit k steps every 2^k clocks once convert is high. The counter model steps
* on the falling clock edge, half a clock after the count that the logic sees
* would change, so that the capture register has no hold race and the count
* edges share the clock's own time points.
.param tcount = {tconvert + tclock/2}
Vcount0  count0_drive 0 pulse(0 {vdd} {tcount + 1*tclock}   1n 1n {1*tclock-1n}   {2*tclock})
Vcount1  count1_drive 0 pulse(0 {vdd} {tcount + 2*tclock}   1n 1n {2*tclock-1n}   {4*tclock})
Vcount2  count2_drive 0 pulse(0 {vdd} {tcount + 4*tclock}   1n 1n {4*tclock-1n}   {8*tclock})
Vcount3  count3_drive 0 pulse(0 {vdd} {tcount + 8*tclock}   1n 1n {8*tclock-1n}   {16*tclock})
Vcount4  count4_drive 0 pulse(0 {vdd} {tcount + 16*tclock}  1n 1n {16*tclock-1n}  {32*tclock})
Vcount5  count5_drive 0 pulse(0 {vdd} {tcount + 32*tclock}  1n 1n {32*tclock-1n}  {64*tclock})
Vcount6  count6_drive 0 pulse(0 {vdd} {tcount + 64*tclock}  1n 1n {64*tclock-1n}  {128*tclock})
Vcount7  count7_drive 0 pulse(0 {vdd} {tcount + 128*tclock} 1n 1n {128*tclock-1n} {256*tclock})
Vcount8  count8_drive 0 pulse(0 {vdd} {tcount + 256*tclock} 1n 1n {256*tclock-1n} {512*tclock})
Vcount9  count9_drive 0 pulse(0 {vdd} {tcount + 512*tclock} 1n 1n {512*tclock-1n} {1024*tclock})
Rcount0  count0_drive count0 1k
Rcount1  count1_drive count1 1k
Rcount2  count2_drive count2 1k
Rcount3  count3_drive count3 1k
Rcount4  count4_drive count4 1k
Rcount5  count5_drive count5 1k
Rcount6  count6_drive count6 1k
Rcount7  count7_drive count7 1k
Rcount8  count8_drive count8 1k
Rcount9  count9_drive count9 1k

* ----------------------------------------------------------------------------
* Column logic
* ----------------------------------------------------------------------------
Xlogic   clk rst_n start exp0 exp1 exp2 exp3 exp4 exp5 exp6 exp7 cmp_s1
+        count0 count1 count2 count3 count4 count5 count6 count7 count8 count9
+        sel rst clamp convert strobe
+        code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+        valid over vdd_logic 0 column_logic_cells

* outputs that leave the column, each into a flip-flop input and its wire
Ccode0   code0    0  5f
Ccode1   code1    0  5f
Ccode2   code2    0  5f
Ccode3   code3    0  5f
Ccode4   code4    0  5f
Ccode5   code5    0  5f
Ccode6   code6    0  5f
Ccode7   code7    0  5f
Ccode8   code8    0  5f
Ccode9   code9    0  5f
Cvalid   valid    0  5f
Cover    over     0  5f
Cconvert convert  0  5f

* ----------------------------------------------------------------------------
* Shared ramp generator model
* ----------------------------------------------------------------------------
* A pedestal of 10 mV that rises as the clamp opens, and a fall of 0.5 mV per
* clock while convert is high, from an integrator that the clamp resets.
Bpedestal ped_raw 0  V = {pedestal} * (1 - v(clamp) / {vdd})
Rpedestal ped_raw ped 10k
Cpedestal ped     0   3p
Bfall     0 fall     I = {slope} * 1n * (v(convert) > {vdd/2} ? 1 : 0) - 1e-2 * v(fall) * v(clamp) / {vdd}
Cfall     fall     0   1n
Rfall     fall     0   1g
Bramp     ramp_drive 0 V = {vramp0} + v(ped) - v(fall)
Rramp     ramp_drive ramp 1k

* ----------------------------------------------------------------------------
* Photodiode and strobed light
* ----------------------------------------------------------------------------
* A column step of about 50 mV, so that the comparator fires near code 100,
* inside the measured window, and both of its states and the capture count.
Rstrobe  strobe   led    10k
Cled     led      0      2p
Bphoto   pd 0 I = {light} * v(led) / {vdd}
Cpd      pd 0 5f

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------
Xcolumn  vdd 0 vrd vref iref ramp clk rst sel clamp pd
+        bt0 bt1 bt2 bt3 ot0 ot1 ot2 ot3 ot4 cmp_s1 column

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------
.control
set num_threads=1
save i(vdd) i(vlogic) i(vsource) i(vclk) v(vdd) v(clk_drive) v(strobe) v(convert) v(cmp_s1)

* The truncation tolerance is tightened from 7 to 1. At the default, steps of
* 0.4 ns across a clock edge let the kit-cell flip-flops switch before their
* clock had crossed the threshold, and the phase timer miscounted. At 1 the
* timer is better but still not exact (a logic-only run at 1 ns once ended the
* settle phase a clock early), and this deck at 5 ns broke the sequence, so
* the step stays at 1 ns. The sequence is checked below, and no power is
* printed when it breaks. The 1024 clocks would take over an hour on one core,
* so the run covers reset, settle, exposure and the first 300 clocks of the
* conversion, and the power is the average over those 300 clocks.
option trtol=1
tran 1n 35.2u

* conversion window, taken after the strobe so that no earlier edge counts
meas tran supply find v(vdd) at=1u
let half = supply / 2
let tstrobe = 0
let tstart = 0
let tfire = 0
meas tran tstrobe when v(strobe)=$&half fall=1
meas tran tstart when v(convert)=$&half rise=1 td=$&tstrobe
meas tran tfire when v(cmp_s1)=$&half rise=1 td=$&tstart
let tstop = tstart + 300 * 100n
let fire_clocks = (tfire - tstart) / 100n

* supply currents over the window
let clock_power = -v(clk_drive) * i(vclk)
meas tran analog_current avg i(vdd) from=$&tstart to=$&tstop
meas tran logic_current avg i(vlogic) from=$&tstart to=$&tstop
meas tran reference_current avg i(vsource) from=$&tstart to=$&tstop
meas tran clock_drive avg clock_power from=$&tstart to=$&tstop
meas tran convert_low min v(convert) from=$&tstart to=$&tstop

let analog_uw = abs(analog_current) * supply * 1e6
let logic_uw = abs(logic_current) * supply * 1e6
let reference_uw = abs(reference_current) * supply * 1e6
let clock_uw = abs(clock_drive) * 1e6
let power_uw = analog_uw + logic_uw + reference_uw + clock_uw
print fire_clocks
print analog_uw logic_uw reference_uw clock_uw

* the count model is timed from tconvert, so convert must rise within a clock
* of it and stay high through the window
if tstrobe > 0 and abs(tstart - tconvert) < 150e-9 and convert_low > half
  print power_uw
else
  echo "line sequence broken: conversion not found where the count expects it"
end
.endc

.end
