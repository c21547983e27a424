Column logic as kit cells, supply charge per clock over a window
* ============================================================================
* power_logic.sp      kit-cell column logic supply, template
* ============================================================================
.include "@HEADER@"
.include "@CELLS@"
.include "@LOGIC@"

.param tclock   = 100n
.param tedge    = 2n

* Exposure 0 and a start sampled at 350 ns put convert high at 4.25 us. The
* comparator answers the probe as it ends and fires after @FIRE@ clocks of
* the conversion, so the capture holds count @FIRE@ + 1.
.param tconvert = 4.25u
.param tprobe   = 4.052u
.param tfire    = {tconvert + (@FIRE@ + 1) * tclock + 2n}
.param tstop    = @STOP@
.csparam tconvert = {tconvert}
.csparam tstop = {tstop}
.csparam half = {vdd/2}

* ----------------------------------------------------------------------------
* Supplies, clock and line start
* ----------------------------------------------------------------------------
Vlogic   vdd_logic   0      {vdd}
Vclk     clk_drive   0      pulse(0 {vdd} 50n {tedge} {tedge} {tclock/2-tedge} {tclock})
Rclk     clk_drive   clk    50
Vrstn    rstn_drive  0      pwl(0 0 230n 0 231n {vdd})
Rrstn    rstn_drive  rst_n  1k
Vstart   start_drive 0      pwl(0 0 300n 0 301n {vdd} 400n {vdd} 401n 0)
Rstart   start_drive start  1k
Vlow     low         0      0
Vcmp     cmp_drive   0      pwl(0 0 {tprobe} 0 {tprobe+1n} {vdd} {tprobe+100n} {vdd} {tprobe+101n} 0
+                               {tfire} 0 {tfire+1n} {vdd})
Rcmp     cmp_drive   cmp_s1 1k

* ----------------------------------------------------------------------------
* Shared counter model
* ----------------------------------------------------------------------------
* Bit k steps every 2^k clocks once convert is high, on the falling clock
* edge, half a clock after the count that the logic sees would change, so
* that the capture register has no hold race.
.param tcount = {tconvert + tclock/2}
Vcount0  count0 0 pulse(0 {vdd} {tcount + 1*tclock}   1n 1n {1*tclock-1n}   {2*tclock})
Vcount1  count1 0 pulse(0 {vdd} {tcount + 2*tclock}   1n 1n {2*tclock-1n}   {4*tclock})
Vcount2  count2 0 pulse(0 {vdd} {tcount + 4*tclock}   1n 1n {4*tclock-1n}   {8*tclock})
Vcount3  count3 0 pulse(0 {vdd} {tcount + 8*tclock}   1n 1n {8*tclock-1n}   {16*tclock})
Vcount4  count4 0 pulse(0 {vdd} {tcount + 16*tclock}  1n 1n {16*tclock-1n}  {32*tclock})
Vcount5  count5 0 pulse(0 {vdd} {tcount + 32*tclock}  1n 1n {32*tclock-1n}  {64*tclock})
Vcount6  count6 0 pulse(0 {vdd} {tcount + 64*tclock}  1n 1n {64*tclock-1n}  {128*tclock})
Vcount7  count7 0 pulse(0 {vdd} {tcount + 128*tclock} 1n 1n {128*tclock-1n} {256*tclock})
Vcount8  count8 0 pulse(0 {vdd} {tcount + 256*tclock} 1n 1n {256*tclock-1n} {512*tclock})
Vcount9  count9 0 pulse(0 {vdd} {tcount + 512*tclock} 1n 1n {512*tclock-1n} {1024*tclock})

* ----------------------------------------------------------------------------
* Column logic
* ----------------------------------------------------------------------------
Xlogic   clk rst_n start low low low low low low low low cmp_s1
+        count0 count1 count2 count3 count4 count5 count6 count7 count8 count9
+        sel rst clamp park probe convert strobe
+        code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+        valid over vdd_logic 0 column_logic_cells

* each output into a gate or flip-flop input and its wire
Csel     sel      0  5f
Crst     rst      0  5f
Cclamp   clamp    0  5f
Cpark    park     0  5f
Cprobe   probe    0  5f
Cconvert convert  0  5f
Cstrobe  strobe   0  5f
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

Bcode    code 0 V = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
+        + 32*v(code5) + 64*v(code6) + 128*v(code7) + 256*v(code8) + 512*v(code9)) / {vdd}

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------
.control
set num_threads=1
save i(vlogic) i(vclk) v(clk_drive) v(convert) v(code) v(over)

* At the default truncation tolerance, steps of 0.4 ns across a clock edge
* let the flip-flops switch before their clock crossed the threshold, so the
* tolerance is tightened to 1 and the step held at 1 ns.
option trtol=1
tran 1n $&tstop

meas tran convert_rise when v(convert)=$&half rise=1
let window_end = tstop - 10n
meas tran logic_current avg i(vlogic) from=$&convert_rise to=$&window_end
let clock_power = -v(clk_drive) * i(vclk)
meas tran clock_drive avg clock_power from=$&convert_rise to=$&window_end
meas tran captured find v(code) at=$&window_end
meas tran over_at find v(over) at=$&window_end
let logic_charge_fc = abs(logic_current) * 100n * 1e15
let clock_uw = abs(clock_drive) * 1e6
let window_clocks = (window_end - convert_rise) / 100n
print convert_rise window_clocks captured over_at logic_charge_fc clock_uw
.endc
.end
