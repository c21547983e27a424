Readout noise of the column, from .noise and the sampled kT/C
* ============================================================================
* noise.sp            column and comparator spectra for the noise estimate
* ============================================================================

* Clamp opening to a full-scale decision: 10 us of exposure and 102.4 us of
* conversion. The longer the interval, the more flicker noise the double
* sampling leaves.
.param interval = 112.4u
.param vdark    = 0.57

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
Vdd      vdd         0      {vdd}
Vvrd     vrd_drive   0      0.65
Rvrd     vrd_drive   vrd    100
Vvref    vref_drive  0      1.25
Rvref    vref_drive  vref   1k
Iref     vdd         iref   2u
Vramp    ramp_drive  0      0.9
Rramp    ramp_drive  ramp   1k
Vhigh    high        0      {vdd}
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
* Column in readout: pixel selected, photodiode held at the dark level
* ----------------------------------------------------------------------------
* The photodiode's own kT/C is counted apart, so a source holds pd here.
Vpd      pd          0      {vdark} ac 1
Xpixel   vdd 0 vrd 0 high pd col              pixel
Xline    col vrd 0                            column_line
Xbias    vdd 0 iref col vbn bt0 bt1 bt2 bt3   column_bias
Xclamp   vdd 0 high vref col ramp inp inn     clamp
Xcomp    vdd 0 vbn 0 inp inn outa outb out      comparator
Xtrim    vdd 0 vbn outa outb ot0 ot1 ot2 ot3 ot4 offset_trim

* ----------------------------------------------------------------------------
* Comparator alone, inputs at the clamp level
* ----------------------------------------------------------------------------
Vinp     inp_c       0      1.25 ac 1
Vinn     inn_c       0      1.25
Xcomp_c  vdd 0 vbn 0 inp_c inn_c outa_c outb_c out_c  comparator
Xtrim_c  vdd 0 vbn outa_c outb_c ot0 ot1 ot2 ot3 ot4 offset_trim

* ----------------------------------------------------------------------------
* Pixel in reset, for the photodiode's kT/C
* ----------------------------------------------------------------------------
Vvrd_r   vrd_r       0      0.65 ac 1
Cpd      pd_r        0      5f
Xpixel_r vdd 0 vrd_r high high pd_r col_r          pixel
Ibias_r  col_r       0      2u

* ----------------------------------------------------------------------------
* Released clamp half, for its capacitance and attenuation
* ----------------------------------------------------------------------------
* 100 GOhm holds the floating input at vref for the operating point only.
* These comparators are parked: at their trip point the preamplifier's gain
* would carry the probe through the neutralisers back onto the input. Parked,
* the pair sits in triode with its full channel capacitance on the inputs,
* which reads the attenuation slightly low and the clamp noise high.
* Each half has its own quiet references, so the probe current reaches no
* other circuit.
Vvref_a  vref_a      0      1.25
Vramp_a  ramp_a      0      0.9
Vcol_a   col_a       0      {vdark} ac 1
Xclamp_a vdd 0 0 vref_a col_a ramp_a inp_a inn_a  clamp
Rhold_p  inp_a       vref_a 100G
Rhold_n  inn_a       vref_a 100G
Xcomp_a  vdd 0 vbn high inp_a inn_a outa_a outb_a out_a  comparator
Xtrim_a  vdd 0 vbn outa_a outb_a ot0 ot1 ot2 ot3 ot4 offset_trim

Vvref_b  vref_b      0      1.25
Vramp_b  ramp_b      0      0.9
Vcol_b   col_b       0      {vdark}
Iprobe   0           probe  0 ac 0
Xclamp_b vdd 0 0 vref_b col_b ramp_b probe inn_b  clamp
Rhold_b  probe       vref_b 100G
Rhold_bn inn_b       vref_b 100G
Xcomp_b  vdd 0 vbn high probe inn_b outa_b outb_b out_b  comparator
Xtrim_b  vdd 0 vbn outa_b outb_b ot0 ot1 ot2 ot3 ot4 offset_trim

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
option numdgt=7

* column line, and the follower gain from pd
noise v(col) Vpd dec 20 1 1G
setplot noise1
let gain = onoise_spectrum[0] / inoise_spectrum[0]
set follower = "$&gain"
wrdata column_noise.txt onoise_spectrum

* comparator input-referred, shaped by the preamplifier's own band
noise v(outb_c) Vinp dec 20 1 1G
setplot noise3
let preamp = onoise_spectrum[0] / inoise_spectrum[0]
let shaped = onoise_spectrum / preamp
wrdata comparator_noise.txt shaped

* photodiode in reset
noise v(pd_r) Vvrd_r dec 20 1 100G
setplot noise5
wrdata reset_noise.txt onoise_spectrum

* released clamp: attenuation, then total capacitance, at 10 kHz
* Every other AC source is turned off first, because they all share vbn.
alter @vpd[acmag] = 0
alter @vinp[acmag] = 0
alter @vvrd_r[acmag] = 0
ac lin 1 10k 10k
let attenuation = abs(v(inp_a))
set attenuation = "$&attenuation"
alter @vcol_a[acmag] = 0
alter @iprobe[acmag] = 1f
ac lin 1 10k 10k
let farad = 1f / (2 * pi * 10k * abs(v(probe)))
set farad = "$&farad"

let kelvin = $temp + 273.15
echo "interval = 112.4e-6" > noise_scalars.txt
echo "kelvin = $&kelvin" >> noise_scalars.txt
echo "clamp_farad = $farad" >> noise_scalars.txt
echo "attenuation = $attenuation" >> noise_scalars.txt
echo "follower_gain = $follower" >> noise_scalars.txt
echo "follower = $follower"
echo "attenuation = $attenuation"
.endc

.end
