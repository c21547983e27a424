v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column_bias.sch   trimmed NMOS column current sink} -300 -400 0 0 0.4 0.4 {}
T {every sink is built of 0.42/4 units in one model bin, so ratios are exact counts} -300 -340 0 0 0.2 0.2 {}
T {reference: 100 units, W/L near 10 keeps VDSAT near 60 mV at ss} -100 -110 0 0 0.2 0.2 {}
T {main sink: 85 units} 160 -110 0 0 0.2 0.2 {}
T {legs: 2, 4, 8, 16 units, gates switched} 400 -110 0 0 0.2 0.2 {}
T {gate switches and inverters: minimum size, static} 400 170 0 0 0.2 0.2 {}
T {metal link: iref and vbn are one node, kept as two ports} -300 330 0 0 0.2 0.2 {}
T {estimated wire loads} -300 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MR L=4 W=0.42 nf=1 mult=100 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=MS L=4 W=0.42 nf=1 mult=85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l5 lab=col}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=sink_gate}
C {lab_pin.sym} 270 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 270 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=ML0 L=4 W=0.42 nf=1 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=col}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=gate0}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=ML1 L=4 W=0.42 nf=1 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l13 lab=col}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=gate1}
C {lab_pin.sym} 720 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=ML2 L=4 W=0.42 nf=1 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l17 lab=col}
C {lab_pin.sym} 880 0 0 0 {name=l18 lab=gate2}
C {lab_pin.sym} 920 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=ML3 L=4 W=0.42 nf=1 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 lab=col}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=gate3}
C {lab_pin.sym} 1120 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=MP0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l25 lab=sink_gate}
C {lab_pin.sym} 480 250 0 0 {name=l26 lab=bt0}
C {lab_pin.sym} 520 280 0 1 {name=l27 lab=gate0}
C {lab_pin.sym} 520 250 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 350 0 0 {name=MD0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 320 0 1 {name=l29 lab=gate0}
C {lab_pin.sym} 480 350 0 0 {name=l30 lab=bt0_b}
C {lab_pin.sym} 520 380 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 520 350 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 470 0 0 {name=MIP0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 440 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 480 470 0 0 {name=l34 lab=bt0}
C {lab_pin.sym} 520 500 0 1 {name=l35 lab=bt0_b}
C {lab_pin.sym} 520 470 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 570 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 540 0 1 {name=l37 lab=bt0_b}
C {lab_pin.sym} 480 570 0 0 {name=l38 lab=bt0}
C {lab_pin.sym} 520 600 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 520 570 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 220 0 1 {name=l41 lab=sink_gate}
C {lab_pin.sym} 680 250 0 0 {name=l42 lab=bt1}
C {lab_pin.sym} 720 280 0 1 {name=l43 lab=gate1}
C {lab_pin.sym} 720 250 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 350 0 0 {name=MD1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 320 0 1 {name=l45 lab=gate1}
C {lab_pin.sym} 680 350 0 0 {name=l46 lab=bt1_b}
C {lab_pin.sym} 720 380 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 720 350 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 470 0 0 {name=MIP1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 440 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 680 470 0 0 {name=l50 lab=bt1}
C {lab_pin.sym} 720 500 0 1 {name=l51 lab=bt1_b}
C {lab_pin.sym} 720 470 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 570 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 540 0 1 {name=l53 lab=bt1_b}
C {lab_pin.sym} 680 570 0 0 {name=l54 lab=bt1}
C {lab_pin.sym} 720 600 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 720 570 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l57 lab=sink_gate}
C {lab_pin.sym} 880 250 0 0 {name=l58 lab=bt2}
C {lab_pin.sym} 920 280 0 1 {name=l59 lab=gate2}
C {lab_pin.sym} 920 250 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 350 0 0 {name=MD2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 320 0 1 {name=l61 lab=gate2}
C {lab_pin.sym} 880 350 0 0 {name=l62 lab=bt2_b}
C {lab_pin.sym} 920 380 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 920 350 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 470 0 0 {name=MIP2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 440 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 880 470 0 0 {name=l66 lab=bt2}
C {lab_pin.sym} 920 500 0 1 {name=l67 lab=bt2_b}
C {lab_pin.sym} 920 470 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 570 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 540 0 1 {name=l69 lab=bt2_b}
C {lab_pin.sym} 880 570 0 0 {name=l70 lab=bt2}
C {lab_pin.sym} 920 600 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 920 570 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 220 0 1 {name=l73 lab=sink_gate}
C {lab_pin.sym} 1080 250 0 0 {name=l74 lab=bt3}
C {lab_pin.sym} 1120 280 0 1 {name=l75 lab=gate3}
C {lab_pin.sym} 1120 250 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 350 0 0 {name=MD3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 320 0 1 {name=l77 lab=gate3}
C {lab_pin.sym} 1080 350 0 0 {name=l78 lab=bt3_b}
C {lab_pin.sym} 1120 380 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1120 350 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 470 0 0 {name=MIP3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 440 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1080 470 0 0 {name=l82 lab=bt3}
C {lab_pin.sym} 1120 500 0 1 {name=l83 lab=bt3_b}
C {lab_pin.sym} 1120 470 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 570 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 540 0 1 {name=l85 lab=bt3_b}
C {lab_pin.sym} 1080 570 0 0 {name=l86 lab=bt3}
C {lab_pin.sym} 1120 600 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1120 570 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/res_generic_m1.sym} -200 400 0 0 {name=R1 W=0.5 L=0.5 model=res_generic_m1 mult=1}
C {lab_pin.sym} -200 370 0 0 {name=l89 lab=iref}
C {lab_pin.sym} -200 430 0 0 {name=l90 lab=vbn}
C {devices/capa.sym} -200 540 0 0 {name=C1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} -200 510 0 0 {name=l91 lab=vbn}
C {lab_pin.sym} -200 570 0 0 {name=l92 lab=vss}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=iref}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=col}
C {opin.sym} -400 -80 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=bt0}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=bt1}
C {ipin.sym} -400 10 0 0 {name=p8 lab=bt2}
C {ipin.sym} -400 40 0 0 {name=p9 lab=bt3}
T {isolation: 100 kOhm poly into the sink gates, 0.1 us with their 1.2 pF, so comparator kicks on vbn do not reach the column current} -200 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=R2 W=0.35 L=110 model=res_high_po mult=1}
C {lab_pin.sym} 0 670 0 0 {name=l200 lab=vbn}
C {lab_pin.sym} 0 730 0 0 {name=l201 lab=sink_gate}
C {lab_pin.sym} -20 700 0 0 {name=l202 lab=vss}
C {devices/capa.sym} 150 700 0 0 {name=C9 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 150 670 0 0 {name=l203 lab=sink_gate}
C {lab_pin.sym} 150 730 0 0 {name=l204 lab=vss}
