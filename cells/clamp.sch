v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clamp.sch   symmetric input clamp to vref} -300 -400 0 0 0.4 0.4 {}
T {series caps 10 x 10 um, 200 fF, top plate c0 on the comparator side} -100 -330 0 0 0.2 0.2 {}
T {gates: minimum 0.42/0.15 for low charge injection, identical in both halves} -100 -20 0 0 0.2 0.2 {}
T {pfet carries vref = 1.25 V where the nfet is weak at 1.62 V} -100 0 0 0 0.2 0.2 {}
T {clamp_b inverter: pfet twice the nfet for equal edges} 500 -20 0 0 0.2 0.2 {}
T {estimated wire loads, equal in both halves (10 fF bottom plate)} -100 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -250 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -280 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 -220 0 0 {name=l2 lab=col}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -250 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 250 -280 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 250 -220 0 0 {name=l4 lab=ramp}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=vref}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=clamp}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=inp}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 230 0 0 {name=MPP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 200 0 1 {name=l9 lab=vref}
C {lab_pin.sym} -20 230 0 0 {name=l10 lab=clamp_b}
C {lab_pin.sym} 20 260 0 1 {name=l11 lab=inp}
C {lab_pin.sym} 20 230 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 100 0 0 {name=MNN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 70 0 1 {name=l13 lab=vref}
C {lab_pin.sym} 230 100 0 0 {name=l14 lab=clamp}
C {lab_pin.sym} 270 130 0 1 {name=l15 lab=inn}
C {lab_pin.sym} 270 100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 230 0 0 {name=MPN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 200 0 1 {name=l17 lab=vref}
C {lab_pin.sym} 230 230 0 0 {name=l18 lab=clamp_b}
C {lab_pin.sym} 270 260 0 1 {name=l19 lab=inn}
C {lab_pin.sym} 270 230 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 550 100 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 70 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 530 100 0 0 {name=l22 lab=clamp}
C {lab_pin.sym} 570 130 0 1 {name=l23 lab=clamp_b}
C {lab_pin.sym} 570 100 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 550 230 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 200 0 1 {name=l25 lab=clamp_b}
C {lab_pin.sym} 530 230 0 0 {name=l26 lab=clamp}
C {lab_pin.sym} 570 260 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 570 230 0 1 {name=l28 lab=vss}
C {devices/capa.sym} -100 450 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} -100 420 0 0 {name=l29 lab=inp}
C {lab_pin.sym} -100 480 0 0 {name=l30 lab=vss}
C {devices/capa.sym} 0 450 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 420 0 0 {name=l31 lab=inn}
C {lab_pin.sym} 0 480 0 0 {name=l32 lab=vss}
C {devices/capa.sym} 100 450 0 0 {name=C5 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 420 0 0 {name=l33 lab=col}
C {lab_pin.sym} 100 480 0 0 {name=l34 lab=vss}
C {devices/capa.sym} 200 450 0 0 {name=C6 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 420 0 0 {name=l35 lab=ramp}
C {lab_pin.sym} 200 480 0 0 {name=l36 lab=vss}
C {devices/capa.sym} 300 450 0 0 {name=C7 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 420 0 0 {name=l37 lab=clamp_b}
C {lab_pin.sym} 300 480 0 0 {name=l38 lab=vss}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=clamp}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=vref}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=col}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=ramp}
C {opin.sym} -400 -20 0 0 {name=p7 lab=inp}
C {opin.sym} -400 10 0 0 {name=p8 lab=inn}
