v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch   continuous-time comparator, two stages} -520 -420 0 0 0.4 0.4 {}
T {pair: lvt 7.7/2.2 in two fingers, 1.3 mV Vt sigma each; its gate capacitance sets the trim step, 7/2 leaves it under 0.80 mV at ss_cold and 8.4/2.4 over 1.0 mV at ff_hot} 60 -330 0 0 0.2 0.2 {}
T {load: lvt 14/4 in two fingers; twice the W/L of the first cut lifts outa about 60 mV, so the pair keeps 0.15 V at sf 1.62 V 0 C} 360 -490 0 0 0.2 0.2 {}
T {tail: 200 reference units, 4 uA} 60 -130 0 0 0.2 0.2 {}
T {second stage: lvt 2.5/1 trips with outb 10 to 35 mV above outa, so it is firmly on while park holds outb at outa} 660 -490 0 0 0.2 0.2 {}
T {second-stage sink: 100 reference units, 2 uA} 660 -130 0 0 0.2 0.2 {}
T {output inverter: drives one flip-flop D pin} 960 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -280 0 0 {name=M1 L=2.2 W=7.7 nf=2 mult=1 ad=1.1165 as=1.1165 pd=8.28 ps=8.28 nrd=0.0753 nrs=0.0753 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l1 lab=outa}
C {lab_pin.sym} -20 -280 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 -250 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 -280 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -280 0 0 {name=M2 L=2.2 W=7.7 nf=2 mult=1 ad=1.1165 as=1.1165 pd=8.28 ps=8.28 nrd=0.0753 nrs=0.0753 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -310 0 1 {name=l5 lab=outb}
C {lab_pin.sym} 180 -280 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 220 -250 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 -280 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -440 0 0 {name=M3 L=4 W=14 nf=2 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -440 0 0 {name=l10 lab=outa}
C {lab_pin.sym} 20 -410 0 1 {name=l11 lab=outa}
C {lab_pin.sym} 20 -440 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -440 0 0 {name=M4 L=4 W=14 nf=2 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -470 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 180 -440 0 0 {name=l14 lab=outa}
C {lab_pin.sym} 220 -410 0 1 {name=l15 lab=outb}
C {lab_pin.sym} 220 -440 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=M5 L=4 W=0.42 nf=1 mult=200 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -20 -80 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 20 -50 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 -80 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -440 0 0 {name=M6 L=1 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -470 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -440 0 0 {name=l22 lab=outb}
C {lab_pin.sym} 620 -410 0 1 {name=l23 lab=stage}
C {lab_pin.sym} 620 -440 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -80 0 0 {name=M7 L=4 W=0.42 nf=1 mult=100 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -110 0 1 {name=l25 lab=stage}
C {lab_pin.sym} 580 -80 0 0 {name=l26 lab=stage_bias}
C {lab_pin.sym} 620 -50 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 -80 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -360 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -390 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 880 -360 0 0 {name=l30 lab=stage}
C {lab_pin.sym} 920 -330 0 1 {name=l31 lab=out}
C {lab_pin.sym} 920 -360 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -220 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -250 0 1 {name=l33 lab=out}
C {lab_pin.sym} 880 -220 0 0 {name=l34 lab=stage}
C {lab_pin.sym} 920 -190 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 920 -220 0 1 {name=l36 lab=vss}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -240 0 0 {name=p3 lab=vbn}
C {ipin.sym} -500 -225 0 0 {name=p9 lab=park}
C {ipin.sym} -500 -210 0 0 {name=p4 lab=inp}
C {ipin.sym} -500 -180 0 0 {name=p5 lab=inn}
C {iopin.sym} -500 -150 0 0 {name=p6 lab=outa}
C {iopin.sym} -500 -120 0 0 {name=p7 lab=outb}
C {opin.sym} -500 -90 0 0 {name=p8 lab=out}
T {isolation: 100 kOhm poly keeps the second stage's edges, coupled through the sink's gate-drain overlap, off the shared vbn} 400 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 200 0 0 {name=R1 W=0.35 L=110 model=res_high_po mult=1}
C {lab_pin.sym} 500 170 0 0 {name=l200 lab=vbn}
C {lab_pin.sym} 500 230 0 0 {name=l201 lab=stage_bias}
C {lab_pin.sym} 480 200 0 0 {name=l202 lab=vss}
T {park: MK and MKP tie outb to outa under the clamp, so at the clamp release both pair devices are saturated at the same drain voltage and the trip carries no channel charge out of a triode M2. With body effect both switches sit near threshold at ss 1.62 V 0 C and MK alone has 0.5 V of gate drive at ff 1.98 V 70 C, so trim imbalance parked outb tens of mV off outa; MKP, lvt 2/0.35, keeps it within 3 mV at every corner and code} 360 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -120 0 0 {name=MK L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l210 lab=outb}
C {lab_pin.sym} 380 -120 0 0 {name=l211 lab=park}
C {lab_pin.sym} 420 -90 0 1 {name=l212 lab=outa}
C {lab_pin.sym} 420 -120 0 1 {name=l213 lab=vss}
T {cross capacitors: smallest cap_mim_m3_1, 2.8 fF, between the pair's gate-drain capacitance at ss and at tt; top plate on the input} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -560 0 0 {name=C1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -590 0 0 {name=l230 lab=inp}
C {lab_pin.sym} 0 -530 0 0 {name=l231 lab=outb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -560 0 0 {name=C2 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -590 0 0 {name=l232 lab=inn}
C {lab_pin.sym} 200 -530 0 0 {name=l233 lab=outa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MKP L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l214 lab=outb}
C {lab_pin.sym} 380 0 0 0 {name=l215 lab=park_b}
C {lab_pin.sym} 420 30 0 1 {name=l216 lab=outa}
C {lab_pin.sym} 420 0 0 1 {name=l217 lab=vdd}
T {park inverter: minimum size, static during the conversion} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MIP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l219 lab=park}
C {lab_pin.sym} 120 130 0 1 {name=l220 lab=park_b}
C {lab_pin.sym} 120 100 0 1 {name=l221 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l222 lab=park_b}
C {lab_pin.sym} 80 200 0 0 {name=l223 lab=park}
C {lab_pin.sym} 120 230 0 1 {name=l224 lab=vss}
C {lab_pin.sym} 120 200 0 1 {name=l225 lab=vss}
T {stage pull-up: minimum pfet holds stage at vdd under the park. With outb at outa M6 leaves stage 0.3 V under vdd at ff 1.98 V 70 C, where M8 then conducts about 1.2 uA} 560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 320 0 0 {name=MKS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 580 320 0 0 {name=l227 lab=park_b}
C {lab_pin.sym} 620 350 0 1 {name=l228 lab=stage}
C {lab_pin.sym} 620 320 0 1 {name=l229 lab=vdd}
