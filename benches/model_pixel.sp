Pixel transfer, reset level, photodiode current and swing for the model
* ============================================================================
* model_pixel.sp      pixel block runs for the model, template
* ============================================================================
.include "@HEADER@"
.include "@NETLIST@"

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
* The pixel has a reset drain source of its own, so the current that its
* reset device passes is read apart from the column line's.
Vdd      vdd        0      {vdd}
Vvrd     vrd_drive  0      0.65
Rvrd     vrd_drive  vrd    100
Vrdp     vrd_pixel  0      0.65
Vvref    vref_drive 0      1.25
Rvref    vref_drive vref   1k
Iref     vdd        iref   2u
Vhigh    high       0      {vdd}
Vramp    ramp_drive 0      1.0
Rramp    ramp_drive ramp   1k

* bias code 8, bt0 raised to code 9 for the second sweep
Ebt0     bt0_drive  0      high 0 0
Rbt0     bt0_drive  bt0    1k
Rbt1     bt1        0      1k
Rbt2     bt2        0      1k
Rbt3     high       bt3    1k

* ----------------------------------------------------------------------------
* Pixel on its column, as in the linearity bench
* ----------------------------------------------------------------------------
* Reset for 1 us, then 100 pA from 3.2 us, with the clamp closed. The same
* devices are then swept with pd forced, so the model is fitted to the
* mismatch draw that its swing is compared with.
Vrst     rst_drive  0      pwl(0 0 0.2u 0 0.202u {vdd} 1.2u {vdd} 1.202u 0)
Rrst     rst_drive  rst    1k
Rsel     high       sel    1k
Rclamp   high       clamp  1k
Cpd      pd         0      5f
Iphoto   pd         0      pwl(0 0 3.2u 0 3.25u 100p)
Vpd      pd_force   0      0.3
Rforce   pd_force   pd     1e18
Xpixel   vdd 0 vrd_pixel rst sel pd col          pixel
Xline    col vrd 0                               column_line
Xbias    vdd 0 iref col vbn bt0 bt1 bt2 bt3      column_bias
Xclamp   vdd 0 clamp vref col ramp inp inn       clamp

* A second dark pixel takes 100 pA for 1 us after its reset, which gives the
* photodiode node's whole capacitance, the follower's gate included.
Iref2    vdd        iref2  2u
Cpd2     pd2        0      5f
Ipulse   pd2        0      pwl(0 0 3.2u 0 3.201u 100p 4.2u 100p 4.201u 0)
Xpixel2  vdd 0 vrd rst sel pd2 col2              pixel
Xline2   col2 vrd 0                              column_line
Xbias2   vdd 0 iref2 col2 vbn2 0 0 0 high        column_bias

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* The photodiode floats after reset, so gmin must stay far below its leakage.
option gmin=1e-14
save v(pd) v(col) v(pd2)
tran 20n 80u 3.2u
meas tran pd_reset find v(pd) at=3.2u
meas tran col_reset find v(col) at=3.2u
meas tran pd_pulse_start find v(pd2) at=3.2u
meas tran pd_pulse_end find v(pd2) at=4.4u
print pd_reset col_reset pd_pulse_start pd_pulse_end
wrdata model_linearity.dat v(pd) v(col)

* forced photodiode, bias codes 8 and 9
option gmin=1e-16
alter rforce resistance = 1
save v(col) i(Vrdp) i(Vpd)
dc Vpd -0.25 0.7 0.005
let col8 = v(col)
let reset_current = -i(Vrdp)
let pd_current = -i(Vpd)
alter ebt0 gain = 1
dc Vpd -0.25 0.7 0.005
wrdata model_pixel.dat dc1.col8 v(col) dc1.reset_current dc1.pd_current
.endc

.end
