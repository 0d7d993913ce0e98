v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hostim unit current cell} -200 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=VBP}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=VBPC}
C {ipin.sym} -200 -50 0 0 {name=p6 lab=RTI}
C {ipin.sym} -200 -20 0 0 {name=p7 lab=RTN}
C {ipin.sym} -200 10 0 0 {name=p8 lab=CTJ}
C {iopin.sym} -200 40 0 0 {name=p9 lab=IOUT}
C {iopin.sym} -200 70 0 0 {name=p10 lab=DUMP}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Msource W=1.5 L=6 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {long L, about 1% sigma} 240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mcascode W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l5 lab=common}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=VBPC}
C {lab_pin.sym} 620 -30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=VDD}
T {wide, low Vsg for headroom} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=Mout W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l9 lab=IOUT}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=on_b}
C {lab_pin.sym} 1020 -30 0 0 {name=l11 lab=common}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VDD}
T {small, matched to Mdump} 1040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=Mdump W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l13 lab=DUMP}
C {lab_pin.sym} 1380 0 0 0 {name=l14 lab=off_b}
C {lab_pin.sym} 1420 -30 0 0 {name=l15 lab=common}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=VDD}
T {small, matched to Mout} 1440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mrow_next W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l17 lab=pull}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=RTN}
C {lab_pin.sym} 1820 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=VDD}
T {series pull-up, twice nfet W} 1840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=Mrow W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l21 lab=on_b}
C {lab_pin.sym} 2180 0 0 0 {name=l22 lab=RTI}
C {lab_pin.sym} 2220 -30 0 0 {name=l23 lab=pull}
C {lab_pin.sym} 2220 0 0 0 {name=l24 lab=VDD}
T {series pull-up, twice nfet W} 2240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=Mcolumn W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l25 lab=on_b}
C {lab_pin.sym} 180 300 0 0 {name=l26 lab=CTJ}
C {lab_pin.sym} 220 270 0 0 {name=l27 lab=pull}
C {lab_pin.sym} 220 300 0 0 {name=l28 lab=VDD}
T {series pull-up, twice nfet W} 240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=Mrow_next_n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l29 lab=on_b}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=RTN}
C {lab_pin.sym} 620 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l32 lab=VSS}
T {minimum, 1 MHz logic} 640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=Mrow_n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l33 lab=on_b}
C {lab_pin.sym} 980 300 0 0 {name=l34 lab=RTI}
C {lab_pin.sym} 1020 330 0 0 {name=l35 lab=stack}
C {lab_pin.sym} 1020 300 0 0 {name=l36 lab=VSS}
T {minimum, 1 MHz logic} 1040 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=Mcolumn_n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l37 lab=stack}
C {lab_pin.sym} 1380 300 0 0 {name=l38 lab=CTJ}
C {lab_pin.sym} 1420 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1420 300 0 0 {name=l40 lab=VSS}
T {minimum, 1 MHz logic} 1440 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=Minv_p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l41 lab=off_b}
C {lab_pin.sym} 1780 300 0 0 {name=l42 lab=on_b}
C {lab_pin.sym} 1820 270 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1820 300 0 0 {name=l44 lab=VDD}
T {inverter to VDD} 1840 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=Minv_n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l45 lab=off_b}
C {lab_pin.sym} 2180 300 0 0 {name=l46 lab=on_b}
C {lab_pin.sym} 2220 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2220 300 0 0 {name=l48 lab=VSS}
T {inverter to VSS} 2240 280 0 0 0.2 0.2 {}
