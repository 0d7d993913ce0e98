v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hostim output mirror reference and cascode bias} -200 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VSS}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=IOUT}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=VCN}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MR1 W=21 L=1.4 nf=1 mult=1 ad=6.09 as=6.09 pd=42.58 ps=42.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=XR}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=IOUT}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=VSS}
T {reference element; W/L 15 for IOUT under 0.8 V at ss_cold, 29 um2 for the group match} 240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=MR2 W=21 L=1.4 nf=1 mult=1 ad=6.09 as=6.09 pd=42.58 ps=42.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l5 lab=XR}
C {lab_pin.sym} 440 200 0 0 {name=l6 lab=IOUT}
C {lab_pin.sym} 480 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 480 200 0 0 {name=l8 lab=VSS}
T {reference element; W/L 15 for IOUT under 0.8 V at ss_cold, 29 um2 for the group match} 500 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MR3 W=21 L=1.4 nf=1 mult=1 ad=6.09 as=6.09 pd=42.58 ps=42.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l9 lab=XR}
C {lab_pin.sym} 700 200 0 0 {name=l10 lab=IOUT}
C {lab_pin.sym} 740 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 740 200 0 0 {name=l12 lab=VSS}
T {reference element; W/L 15 for IOUT under 0.8 V at ss_cold, 29 um2 for the group match} 760 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MCR W=90 L=1 nf=1 mult=1 ad=26.1 as=26.1 pd=180.6 ps=180.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=IOUT}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=VCN}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=XR}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=VSS}
T {reference cascode; 1.5 slice cascodes, same density, same V_x} 240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -200 0 0 {name=MB1 W=5.65 L=1 nf=1 mult=1 ad=1.639 as=1.639 pd=11.88 ps=11.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l17 lab=VCN}
C {lab_pin.sym} 780 -200 0 0 {name=l18 lab=VCN}
C {lab_pin.sym} 820 -170 0 0 {name=l19 lab=VB}
C {lab_pin.sym} 820 -200 0 0 {name=l20 lab=VSS}
T {cascode replica at 10 uA and reference density} 840 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MB2 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l21 lab=VB}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=VCN}
C {lab_pin.sym} 820 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=VSS}
T {triode device; long, sets V_x near 0.27 V} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MCAP1 W=30 L=20 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1080 0 0 0 {name=l26 lab=VCN}
C {lab_pin.sym} 1120 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1120 0 0 0 {name=l28 lab=VSS}
T {VCN reservoir; absorbs twelve cascode gates at pulse start} 1140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=MCAP2 W=30 L=20 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1340 0 0 0 {name=l30 lab=VCN}
C {lab_pin.sym} 1380 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l32 lab=VSS}
T {VCN reservoir; absorbs twelve cascode gates at pulse start} 1400 -20 0 0 0.2 0.2 {}
