* ============================================================================
* column_line.spice   lumped column of the 319 idle rows
* ============================================================================

.subckt column_line col vrd vss

* idle row selects
* One device of 319 x 2 um stands for the off selects. Their far side is tied
* to vrd, near the level where an idle pixel's follower sits after reset.
Xselect wire3 vss vrd vss sky130_fd_pr__nfet_01v8 L=0.15 W=638 nf=1
+ ad=185.02 as=185.02 pd=1276.58 ps=1276.58 nrd=0.000455 nrs=0.000455
+ sa=0 sb=0 sd=0 mult=1 m=1

* column wire, 1920 um of metal 1 in six sections
* The 0.3 um width keeps the line under 1.2 kOhm at the high resistor corner.
Rwire1 col   wire1 sky130_fd_pr__res_generic_m1 W=0.3 L=320 m=1
Rwire2 wire1 wire2 sky130_fd_pr__res_generic_m1 W=0.3 L=320 m=1
Rwire3 wire2 wire3 sky130_fd_pr__res_generic_m1 W=0.3 L=320 m=1
Rwire4 wire3 wire4 sky130_fd_pr__res_generic_m1 W=0.3 L=320 m=1
Rwire5 wire4 wire5 sky130_fd_pr__res_generic_m1 W=0.3 L=320 m=1
Rwire6 wire5 wire6 sky130_fd_pr__res_generic_m1 W=0.3 L=320 m=1

* estimated wire loads
* 0.1 fF/um of wire, 32 fF per section. The select junctions and overlaps
* add about 0.5 pF at a 0.4 V column, so the line totals near 0.7 pF.
Cwire1 wire1 vss 32f
Cwire2 wire2 vss 32f
Cwire3 wire3 vss 32f
Cwire4 wire4 vss 32f
Cwire5 wire5 vss 32f
Cwire6 wire6 vss 32f

.ends column_line
