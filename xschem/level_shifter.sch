v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=IN}
C {opin.sym} 0 40 0 0 {name=p2 lab=OUTB}
C {iopin.sym} 0 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VDDH}
C {iopin.sym} 0 160 0 0 {name=p5 lab=VSS}
T {Input inverter} 160 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -40 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum logic, one gate load} 240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -40 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 220 -10 0 0 {name=l3 lab=INB}
C {lab_pin.sym} 220 -40 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum logic, one gate load} 240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=INB}
C {lab_pin.sym} 180 60 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 220 90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 60 0 0 {name=l8 lab=VSS}
T {Cross-coupled thick-oxide latch} 500 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -120 0 0 {name=M3 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {weak, long L: pull-downs win easily} 540 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -150 0 0 {name=l9 lab=VDDH}
C {lab_pin.sym} 480 -120 0 0 {name=l10 lab=OUT}
C {lab_pin.sym} 520 -90 0 0 {name=l11 lab=OUTB}
C {lab_pin.sym} 520 -120 0 0 {name=l12 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -120 0 0 {name=M4 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {weak, long L: pull-downs win easily} 840 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -150 0 0 {name=l13 lab=VDDH}
C {lab_pin.sym} 780 -120 0 0 {name=l14 lab=OUTB}
C {lab_pin.sym} 820 -90 0 0 {name=l15 lab=OUT}
C {lab_pin.sym} 820 -120 0 0 {name=l16 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 40 0 0 {name=M5 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {pulls OUTB low on a 1.62 V input} 540 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 10 0 0 {name=l17 lab=OUTB}
C {lab_pin.sym} 480 40 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 520 70 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 520 40 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 40 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {pulls OUT low on a 1.62 V input} 840 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 10 0 0 {name=l21 lab=OUT}
C {lab_pin.sym} 780 40 0 0 {name=l22 lab=INB}
C {lab_pin.sym} 820 70 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 820 40 0 0 {name=l24 lab=VSS}
T {Wake-up bias} 1100 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 40 0 0 {name=M7 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {Tips the latch to OUTB high as VDDH rises with VDD absent, so the switch wakes off. It conducts only in the off state, where OUT is low anyway, so it draws no static current.} 1140 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 10 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 1080 40 0 0 {name=l26 lab=OUTB}
C {lab_pin.sym} 1120 70 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1120 40 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -120 0 0 {name=M8 W=0.42 L=10 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -150 0 0 {name=l29 lab=VDDH}
C {lab_pin.sym} 1080 -120 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1120 -90 0 0 {name=l31 lab=OUTB}
C {lab_pin.sym} 1120 -120 0 0 {name=l32 lab=VDDH}
T {weak keeper, long L: full on while VDD is absent, a quarter of that with VDD up} 1140 -140 0 0 0.2 0.2 {}
