v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {offset_trim.sch   5-bit offset-binary current steering trim} -520 -420 0 0 0.4 0.4 {}
T {units: 0.5/8 from the 0.42/4 reference, 12.2 nA at ff 70 C to 13.5 nA at ss 0 C; at this width ss gets more current than ff, against the pair's gm falling at ff 70 C, so the step holds 0.85 to 0.94 mV; the units keep 0.28 V under the common gates at ss 0 C} -20 60 0 0 0.2 0.2 {}
T {switches: minimum size, the unit stays saturated below them; each side joins one summing node} -20 -240 0 0 0.2 0.2 {}
T {fixed unit into sum_b: code 16 steers 16 units each way, and MCB never runs dry} 1580 -80 0 0 0.2 0.2 {}
T {select inverters: minimum size, static pins} -20 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MU0 L=8 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=unit0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MA0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l5 lab=sum_a}
C {lab_pin.sym} -20 -160 0 0 {name=l6 lab=ot0}
C {lab_pin.sym} 20 -130 0 1 {name=l7 lab=unit0}
C {lab_pin.sym} 20 -160 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 -160 0 0 {name=MB0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -190 0 1 {name=l9 lab=sum_b}
C {lab_pin.sym} 130 -160 0 0 {name=l10 lab=ot0_b}
C {lab_pin.sym} 170 -130 0 1 {name=l11 lab=unit0}
C {lab_pin.sym} 170 -160 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MIP0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=ot0}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=ot0_b}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 330 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 300 0 1 {name=l17 lab=ot0_b}
C {lab_pin.sym} -20 330 0 0 {name=l18 lab=ot0}
C {lab_pin.sym} 20 360 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 330 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MU1 L=8 W=0.5 nf=1 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l21 lab=unit1}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 320 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=MA1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -190 0 1 {name=l25 lab=sum_a}
C {lab_pin.sym} 280 -160 0 0 {name=l26 lab=ot1}
C {lab_pin.sym} 320 -130 0 1 {name=l27 lab=unit1}
C {lab_pin.sym} 320 -160 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 -160 0 0 {name=MB1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -190 0 1 {name=l29 lab=sum_b}
C {lab_pin.sym} 430 -160 0 0 {name=l30 lab=ot1_b}
C {lab_pin.sym} 470 -130 0 1 {name=l31 lab=unit1}
C {lab_pin.sym} 470 -160 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MIP1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l34 lab=ot1}
C {lab_pin.sym} 320 230 0 1 {name=l35 lab=ot1_b}
C {lab_pin.sym} 320 200 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 330 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 300 0 1 {name=l37 lab=ot1_b}
C {lab_pin.sym} 280 330 0 0 {name=l38 lab=ot1}
C {lab_pin.sym} 320 360 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 330 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MU2 L=8 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l41 lab=unit2}
C {lab_pin.sym} 580 0 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 620 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=MA2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=l45 lab=sum_a}
C {lab_pin.sym} 580 -160 0 0 {name=l46 lab=ot2}
C {lab_pin.sym} 620 -130 0 1 {name=l47 lab=unit2}
C {lab_pin.sym} 620 -160 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 -160 0 0 {name=MB2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -190 0 1 {name=l49 lab=sum_b}
C {lab_pin.sym} 730 -160 0 0 {name=l50 lab=ot2_b}
C {lab_pin.sym} 770 -130 0 1 {name=l51 lab=unit2}
C {lab_pin.sym} 770 -160 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MIP2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l54 lab=ot2}
C {lab_pin.sym} 620 230 0 1 {name=l55 lab=ot2_b}
C {lab_pin.sym} 620 200 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 330 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 300 0 1 {name=l57 lab=ot2_b}
C {lab_pin.sym} 580 330 0 0 {name=l58 lab=ot2}
C {lab_pin.sym} 620 360 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 620 330 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MU3 L=8 W=0.5 nf=1 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l61 lab=unit3}
C {lab_pin.sym} 880 0 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 920 30 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -160 0 0 {name=MA3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -190 0 1 {name=l65 lab=sum_a}
C {lab_pin.sym} 880 -160 0 0 {name=l66 lab=ot3}
C {lab_pin.sym} 920 -130 0 1 {name=l67 lab=unit3}
C {lab_pin.sym} 920 -160 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -160 0 0 {name=MB3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -190 0 1 {name=l69 lab=sum_b}
C {lab_pin.sym} 1030 -160 0 0 {name=l70 lab=ot3_b}
C {lab_pin.sym} 1070 -130 0 1 {name=l71 lab=unit3}
C {lab_pin.sym} 1070 -160 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MIP3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l74 lab=ot3}
C {lab_pin.sym} 920 230 0 1 {name=l75 lab=ot3_b}
C {lab_pin.sym} 920 200 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 330 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 300 0 1 {name=l77 lab=ot3_b}
C {lab_pin.sym} 880 330 0 0 {name=l78 lab=ot3}
C {lab_pin.sym} 920 360 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 920 330 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MU4 L=8 W=0.5 nf=1 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l81 lab=unit4}
C {lab_pin.sym} 1180 0 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 1220 30 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -160 0 0 {name=MA4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -190 0 1 {name=l85 lab=sum_a}
C {lab_pin.sym} 1180 -160 0 0 {name=l86 lab=ot4}
C {lab_pin.sym} 1220 -130 0 1 {name=l87 lab=unit4}
C {lab_pin.sym} 1220 -160 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -160 0 0 {name=MB4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -190 0 1 {name=l89 lab=sum_b}
C {lab_pin.sym} 1330 -160 0 0 {name=l90 lab=ot4_b}
C {lab_pin.sym} 1370 -130 0 1 {name=l91 lab=unit4}
C {lab_pin.sym} 1370 -160 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MIP4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l94 lab=ot4}
C {lab_pin.sym} 1220 230 0 1 {name=l95 lab=ot4_b}
C {lab_pin.sym} 1220 200 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 330 0 0 {name=MIN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 300 0 1 {name=l97 lab=ot4_b}
C {lab_pin.sym} 1180 330 0 0 {name=l98 lab=ot4}
C {lab_pin.sym} 1220 360 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1220 330 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MUF L=8 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l101 lab=sum_b}
C {lab_pin.sym} 1580 0 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 1620 30 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l104 lab=vss}
T {common gates: lvt 0.42/1 with the gate on outa. sum_a and sum_b sit one VGS below outa, so outb sees one small drain and not the unit nodes of the code; at the trip outb equals outa and MCB's VDS equals its VGS, so it stays saturated. Minimum width keeps the drain small, lvt keeps the units saturated at sf 1.62 V 0 C} 500 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -330 0 0 {name=MCA L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -360 0 1 {name=l105 lab=outa}
C {lab_pin.sym} 580 -330 0 0 {name=l106 lab=outa}
C {lab_pin.sym} 620 -300 0 1 {name=l107 lab=sum_a}
C {lab_pin.sym} 620 -330 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -330 0 0 {name=MCB L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -360 0 1 {name=l109 lab=outb}
C {lab_pin.sym} 880 -330 0 0 {name=l110 lab=outa}
C {lab_pin.sym} 920 -300 0 1 {name=l111 lab=sum_b}
C {lab_pin.sym} 920 -330 0 1 {name=l112 lab=vss}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -240 0 0 {name=p3 lab=vbn}
C {iopin.sym} -500 -210 0 0 {name=p4 lab=outa}
C {iopin.sym} -500 -180 0 0 {name=p5 lab=outb}
C {ipin.sym} -500 -150 0 0 {name=p6 lab=ot0}
C {ipin.sym} -500 -120 0 0 {name=p7 lab=ot1}
C {ipin.sym} -500 -90 0 0 {name=p8 lab=ot2}
C {ipin.sym} -500 -60 0 0 {name=p9 lab=ot3}
C {ipin.sym} -500 -30 0 0 {name=p10 lab=ot4}
