v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pixel.sch   3T active pixel, hard reset to vrd} -200 -300 0 0 0.4 0.4 {}
T {reset: lvt so vrd passes at gate = vdd; L 0.5 keeps 70 C leakage low} 60 -230 0 0 0.2 0.2 {}
T {follower: native 1/0.5 for a low VGS and full swing} 60 -80 0 0 0.2 0.2 {}
T {select: 2/0.15 stays in triode over the swing} 60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vrd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=pd}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 -50 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 -50 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 20 -20 0 1 {name=l7 lab=sf}
C {lab_pin.sym} 20 -50 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=sf}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=sel}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=col}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=vss}
C {iopin.sym} -300 -150 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -90 0 0 {name=p3 lab=vrd}
C {ipin.sym} -300 -60 0 0 {name=p4 lab=rst}
C {ipin.sym} -300 -30 0 0 {name=p5 lab=sel}
C {iopin.sym} -300 0 0 0 {name=p6 lab=pd}
C {iopin.sym} -300 30 0 0 {name=p7 lab=col}
