Load of the offset trim array on outb and decision delay at one trim code
* ============================================================================
* trim_load.sp        outb load and decision delay at one trim code
* ============================================================================

* Two copies of the comparator and its trim array share the supply and the
* bias. The static copy has its inputs at the clamp reference plus the
* pedestal and outb held by a probe source at the level where the output
* crosses half the supply, which is where outb sits at the trip. Its outb
* capacitance is the imaginary part of the probe's admittance at 30 MHz. The
* line copy is driven as in the decision bench and gives the delay at 5 mV
* overdrive at the same code. The code has no default here and must be set
* from outside (signoff sim --at code=N), because a .param in the deck would
* override it.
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
.param probe    = 1.0

* ---------------------------------------------------------------------------
* Supply, bias and trim code
* ---------------------------------------------------------------------------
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
* Line copy: column, clamp and park
* ---------------------------------------------------------------------------
vcolumn  colsrc   0      pwl(0 0.7 {tsignal} 0.7 {tsignal+1u} {0.7-signal})
rcolumn  colsrc   col    20k
ccolumn  col      0      0.7p
vclamp   clampsrc 0      pwl(0 {vdd} {tclamp} {vdd} {tclamp+2n} 0)
rclamp   clampsrc clamp  500
vpark    parksrc  0      pwl(0 {vdd} {tpark} {vdd} {tpark+2n} 0)
rpark    parksrc  park   500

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

* ---------------------------------------------------------------------------
* Static copy with the outb probe
* ---------------------------------------------------------------------------
vinput   inputsrc 0      {1.25 + pedestal}
rinp     inputsrc sinp   1k
rinn     inputsrc sinn   1k
vprobe   soutb    0      dc {probe} ac 1
xscomp   vdd 0 vbn 0 sinp sinn souta soutb sout             comparator
xstrim   vdd 0 vbn souta soutb ot0 ot1 ot2 ot3 ot4          offset_trim
xsflop   clk sout 0 0 vdd vdd sq                            sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(out) v(ramp) v(vdd) v(sout) v(souta) v(soutb) i(vprobe)

* ---------------------------------------------------------------------------
* Load on outb at the trip level
* ---------------------------------------------------------------------------
* outb level at which the output crosses half the supply
dc vprobe 0.3 1.6 1m
let half = 0.5*v(vdd)[0]
let level_v = -1
meas dc level_v when v(sout)=half cross=1
if level_v < 0
  echo "error: the static copy's output never crosses half the supply"
  quit 1
end
set levelv = "$&level_v"
alter vprobe dc = $levelv
op
echo outb_v = $levelv
echo outa_v = $&v(souta)

* Below a few MHz the second stage's gain multiplies its gate-drain
* capacitance and the reading falls through a pole, so read above it.
ac lin 1 30meg 30meg
let cap_ff = -imag(i(vprobe))/(2*pi*frequency)*1e15
echo cap_ff = $&cap_ff
if cap_ff <= 0
  echo "error: outb admittance is not capacitive"
  quit 1
end

* ---------------------------------------------------------------------------
* Decision delay of the line copy
* ---------------------------------------------------------------------------
* coarse trip point
tran 2n 36u
let half = 0.5*v(vdd)[0]
let trip = -1
meas tran trip find v(ramp) when v(out)=half rise=1 from=6u
if trip < 0
  echo "error: no coarse trip point"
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
  echo "error: no fine trip point"
  quit 1
end
echo trip_v = $&trip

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
  echo "error: no ramp level before the step"
  quit 1
end
let middle = (top + $targetv) / 2
set middlev = "$&middle"
let delay = -1
meas tran delay trig v(ramp) val=$middlev fall=1 td=5.9u targ v(out) val=half rise=1 td=5.9u
if delay < 0
  echo "error: output never rose after the step"
  quit 1
end
let delay_ns = delay*1e9
echo delay_ns = $&delay_ns
.endc
.end
