* bias units of a drawn comparator, cut down to 12 tail and 10 sink units
.subckt comparator vdd vss vbn inp inn outa tail stage stage_bias
X0 outa inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.5075 pd=3.79 as=0.5075 ps=3.79 w=3.5 l=2
X1 tail inp outa vss sky130_fd_pr__nfet_01v8_lvt ad=0.5075 pd=3.79 as=0.5075 ps=3.79 w=3.5 l=2
X2 tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X3 vss vbn tail vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X4 tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X5 vss vbn tail vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X6 tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X7 vss vbn tail vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X8 tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X9 vss vbn tail vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X10 tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X11 vss vbn tail vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X12 tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X13 vss vbn tail vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X14 stage stage_bias vss vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X15 stage stage_bias vss vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X16 stage stage_bias vss vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X17 stage stage_bias vss vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X18 stage stage_bias vss vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X19 stage stage_bias vss vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X20 stage stage_bias vss vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X21 stage stage_bias vss vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X22 stage stage_bias vss vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X23 stage stage_bias vss vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
XR1 stage_bias vbn vss sky130_fd_pr__res_high_po w=0.35 l=110
C0 tail vss 1.5e-15
.ends
