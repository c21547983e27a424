* ============================================================================
* column.spice        readout column top, leaf cells side by side
* ============================================================================

.subckt column vdd vss vrd vref iref ramp clk rst sel clamp park pd
+ bt0 bt1 bt2 bt3 ot0 ot1 ot2 ot3 ot4 cmp_s1

* pixel and column
xpixel   vdd vss vrd rst sel pd col                   pixel
xline    col vrd vss                                  column_line
xbias    vdd vss iref col vbn bt0 bt1 bt2 bt3         column_bias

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
