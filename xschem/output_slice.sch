v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hostim output mirror slice} -200 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=MG}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=VCN}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=EN}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=X}
C {iopin.sym} -200 -20 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MM1 W=21 L=1.4 nf=1 mult=1 ad=6.09 as=6.09 pd=42.58 ps=42.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=X}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=MG}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=VSS}
T {mirror element, same as the reference element} 240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=MM2 W=21 L=1.4 nf=1 mult=1 ad=6.09 as=6.09 pd=42.58 ps=42.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l5 lab=X}
C {lab_pin.sym} 440 200 0 0 {name=l6 lab=MG}
C {lab_pin.sym} 480 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 480 200 0 0 {name=l8 lab=VSS}
T {mirror element, same as the reference element} 500 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MC W=60 L=1 nf=1 mult=1 ad=17.4 as=17.4 pd=120.6 ps=120.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=MID}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=CG}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=X}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VSS}
T {cascode; L=1 for about 20 MOhm, wide for a low VCN} 240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MIP W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=ENB}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
T {enable inverter; L=0.35 against hot off-state leakage} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l17 lab=ENB}
C {lab_pin.sym} 580 120 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 620 150 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 620 120 0 0 {name=l20 lab=VSS}
T {enable inverter} 640 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 0 0 0 {name=MSP W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 30 0 0 {name=l21 lab=CG}
C {lab_pin.sym} 840 0 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 880 -30 0 0 {name=l23 lab=VCN}
C {lab_pin.sym} 880 0 0 0 {name=l24 lab=VDD}
T {passes VCN; fast cascode turn-on} 900 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 120 0 0 {name=MSN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 90 0 0 {name=l25 lab=CG}
C {lab_pin.sym} 840 120 0 0 {name=l26 lab=ENB}
C {lab_pin.sym} 880 150 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 880 120 0 0 {name=l28 lab=VSS}
T {grounds the cascode gate when off} 900 100 0 0 0.2 0.2 {}
C {iopin.sym} -200 10 0 0 {name=p8 lab=VSTACK}
C {iopin.sym} -200 40 0 0 {name=p9 lab=VHOLD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -200 0 0 {name=MS W=30 L=1 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 180 -200 0 0 {name=l30 lab=VSTACK}
C {lab_pin.sym} 220 -170 0 0 {name=l31 lab=MID}
C {lab_pin.sym} 220 -200 0 0 {name=l32 lab=VSS}
T {stack device; 30/1 stays saturated at full scale under VSTACK} 240 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 -200 0 0 {name=MH W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 -230 0 0 {name=l33 lab=VSTACK}
C {lab_pin.sym} 440 -200 0 0 {name=l34 lab=VHOLD}
C {lab_pin.sym} 480 -170 0 0 {name=l35 lab=MID}
C {lab_pin.sym} 480 -200 0 0 {name=l36 lab=VSTACK}
T {hold source; L=20 and 1/476 of the diode for about 15 nA} 500 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 120 0 0 {name=CK model=cap_mim_m3_1 W=1.7 L=1.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 90 0 0 {name=l37 lab=MG}
C {lab_pin.sym} 1120 150 0 0 {name=l39 lab=ENB}
T {kick canceller; about 8.4 fF at ss_cold, the falling ENB takes back the charge that X gives MG as the cascode turns on} 1160 100 0 0 0.2 0.2 {}
