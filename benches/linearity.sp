Linearity of the pixel on its column line
* ============================================================================
* linearity.sp        pixel transfer from photodiode to column line
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
Vdd      vdd        0      {vdd}
Vvrd     vrd_drive  0      0.65
Rvrd     vrd_drive  vrd    100
Vvref    vref_drive 0      1.25
Rvref    vref_drive vref   1k
Iref     vdd        iref   2u

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* Reset for 1 us, then 2 us of settling before the photocurrent starts at 3.2 us.
Vrst     rst_drive  0      pulse(0 {vdd} 0.2u 2n 2n 1u 1)
Rrst     rst_drive  rst    1k
Vsel     sel_drive  0      {vdd}
Rsel     sel_drive  sel    1k
Vclamp   clamp_drive 0     {vdd}
Rclamp   clamp_drive clamp 1k
Vramp    ramp_drive 0      1.0
Rramp    ramp_drive ramp   1k

* bias code 8
Vbt0     bt0_drive  0      0
Vbt1     bt1_drive  0      0
Vbt2     bt2_drive  0      0
Vbt3     bt3_drive  0      {vdd}
Rbt0     bt0_drive  bt0    1k
Rbt1     bt1_drive  bt1    1k
Rbt2     bt2_drive  bt2    1k
Rbt3     bt3_drive  bt3    1k

* ----------------------------------------------------------------------------
* Photodiode
* ----------------------------------------------------------------------------
* 100 pA slews the 5 fF node at 20 mV/us, so pd passes below ground, where
* the reset device starts to clamp it, well before the run ends at 80 us.
Cpd      pd         0      5f
Iphoto   pd         0      pwl(0 0 3.2u 0 3.25u 100p)

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------
Xpixel   vdd 0 vrd rst sel pd col            pixel
Xline    col vrd 0                           column_line
Xbias    vdd 0 iref col vbn bt0 bt1 bt2 bt3  column_bias
Xclamp   vdd 0 clamp vref col ramp inp inn   clamp

* ----------------------------------------------------------------------------
* Reset leakage pixel
* ----------------------------------------------------------------------------
* A second pixel with its reset off and pd forced gives the reset device's
* off current, read at its drain, against the photodiode level. Below ground
* the device starts to clamp pd, so the post reads it no lower than the
* converter's full scale.
Vleak    pd_leak    0      0.3
Vrd_leak vrd_leak   0      0.65
Xleak    vdd 0 vrd_leak 0 0 pd_leak 0        pixel

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(pd) v(col) i(Vrd_leak)

tran 20n 80u 3.2u
wrdata linearity.dat v(pd) v(col)

* The default gmin of 1 pS would swamp the sub-pA drain current.
option gmin=1e-16
dc Vleak -0.2 0.7 0.01
let leak = -i(Vrd_leak)
wrdata leak.dat leak
.endc

.end
