* ============================================================================
* column.spice        readout column top, leaf cells side by side
* ============================================================================

.subckt column vdd vss vrd vref iref ramp clk rst sel clamp park pd
+ bt0 bt1 bt2 bt3 ot0 ot1 ot2 ot3 ot4 cmp_s1

* pixel and column
xpixel   vdd vss vrd rst sel pd col                   pixel
xline    col vrd vss                                  column_line
xbias    vdd vss iref col vbn bt0 bt1 bt2 bt3         column_bias

* dark keeper
* A pixel held in reset drives the line while sel is low, so the line stays
* at its dark level between lines. Otherwise the sink pulls it to ground,
* leaves saturation, and its gate is still recovering through the bias
* filter at the next line's clamp.
xkeepinv sel vss vss vdd vdd sel_n                     sky130_fd_sc_hd__inv_1
xkeeper  vdd vss vrd vdd sel_n keep_pd col             pixel

* double sampling
xclamp   vdd vss clamp vref col ramp inp inn          clamp

* comparator and its trim
xcomp    vdd vss vbn park inp inn outa outb cmp       comparator
xtrim    vdd vss vbn outa outb ot0 ot1 ot2 ot3 ot4    offset_trim

* first synchroniser stage
xsync    clk cmp vss vss vdd vdd cmp_s1               sky130_fd_sc_hd__dfxtp_1

* wire loads between the blocks, estimated for a 10 um wide column
cvbn     vbn    vss  8f
ccmp     cmp    vss  2f
ccmp_s1  cmp_s1 vss  2f
.ends column
