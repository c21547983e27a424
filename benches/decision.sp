Comparator decision delay at 5 mV overdrive
* ============================================================================
* decision.sp         comparator decision delay at 5 mV overdrive
* ============================================================================

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------
vsupply  vdd   0     {vdd}
iref     vdd   iref  2u
vcolumn  colsrc 0    0.45
rcolumn  colsrc col  10k
vbt0     bt0   0     0
vbt1     bt1   0     0
vbt2     bt2   0     0
vbt3     bt3   0     {vdd}
vtrim0   ot0   0     0
vtrim1   ot1   0     0
vtrim2   ot2   0     0
vtrim3   ot3   0     0
vtrim4   ot4   0     {vdd}
xbias    vdd 0 iref col vbn bt0 bt1 bt2 bt3                 column_bias

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* vbase carries the search level, vstep the 0.5 V + 5 mV edge on top of it
vref     refsrc 0     1.3
rref     refsrc inn   10k
cinn     inn    0     200f
vbase    basesrc 0    1.3
vstep    stepsrc basesrc pwl(0 0 2u 0 2.002u 0.505)
rinp     stepsrc inp  10k
cinp     inp    0     200f

* ---------------------------------------------------------------------------
* Comparator, trim at code 16, flip-flop D load
* ---------------------------------------------------------------------------
xcomp    vdd 0 vbn inp inn outa outb out                    comparator
xtrim    vdd 0 vbn outa outb ot0 ot1 ot2 ot3 ot4            offset_trim
vclock   clk   0     0
xflop    clk out 0 0 vdd vdd q                              sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(inp) v(out) v(stepsrc) v(vdd)

* trip point, coarse then fine
dc vbase 1.25 1.35 0.5m
let half = 0.5*v(vdd)[0]
let trip = -1
meas dc trip when v(out)=half cross=1
if trip < 0
  echo "error: no coarse trip point"
  quit 1
end
let lo = trip - 1m
let hi = trip + 1m
dc vbase $&lo $&hi 10u
let half = 0.5*v(vdd)[0]
let trip = -1
meas dc trip when v(out)=half cross=1
if trip < 0
  echo "error: no fine trip point"
  quit 1
end
echo trip_v = $&trip

* step from 0.5 V below the trip point to 5 mV above it
let start = trip - 0.5
let mid = trip - 0.2475
set startv = "$&start"
set midv = "$&mid"
alter vbase dc = $startv
tran 1n 4u
let half = 0.5*v(vdd)[0]
let delay = -1
meas tran delay trig v(stepsrc) val=$midv rise=1 targ v(out) val=half rise=1
if delay < 0
  echo "error: output never rose after the step"
  quit 1
end
let delay_ns = delay*1e9
echo delay_ns = $&delay_ns
.endc
.end
