v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hostim calibration comparator} -200 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=INP}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=INN}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=EN}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=IBIAS}
C {iopin.sym} -200 -20 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MEP W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 570 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l4 lab=VDD}
T {enable inverter; L=0.35 against hot off-state leakage} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MEN W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} -20 720 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 750 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 720 0 0 {name=l8 lab=VSS}
T {enable inverter} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MB W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l9 lab=IBIAS}
C {lab_pin.sym} 180 400 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 220 430 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l12 lab=VSS}
T {bias diode, 10 uA} 240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MBOFF W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l13 lab=IBIAS}
C {lab_pin.sym} 180 600 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 220 630 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l16 lab=VSS}
T {holds the bias off while disabled} 240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 400 0 0 {name=MT W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 370 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 430 400 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} 470 430 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 470 400 0 0 {name=l20 lab=VSS}
T {tail, 10 uA; low Vdsat for inputs down to 1.0 V} 490 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 200 0 0 {name=M1 W=40 L=4 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 170 0 0 {name=l21 lab=A}
C {lab_pin.sym} 430 200 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 470 230 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 470 200 0 0 {name=l24 lab=VSS}
T {input; 160 um2, weak inversion, against offset} 490 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M2 W=40 L=4 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l25 lab=B}
C {lab_pin.sym} 680 200 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 720 230 0 0 {name=l27 lab=TAIL}
C {lab_pin.sym} 720 200 0 0 {name=l28 lab=VSS}
T {input; 160 um2, weak inversion, against offset} 740 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 0 0 0 {name=M3 W=12 L=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 30 0 0 {name=l29 lab=A}
C {lab_pin.sym} 430 0 0 0 {name=l30 lab=B}
C {lab_pin.sym} 470 -30 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 470 0 0 0 {name=l32 lab=VDD}
T {load; low threshold leaves the input pair saturated} 490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M4 W=12 L=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l33 lab=B}
C {lab_pin.sym} 680 0 0 0 {name=l34 lab=B}
C {lab_pin.sym} 720 -30 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 720 0 0 0 {name=l36 lab=VDD}
T {load diode; 144 um2, W/L=1 keeps its gm low against offset} 740 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -200 0 0 {name=MSW W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -170 0 0 {name=l37 lab=VS5}
C {lab_pin.sym} 930 -200 0 0 {name=l38 lab=ENB}
C {lab_pin.sym} 970 -230 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 970 -200 0 0 {name=l40 lab=VDD}
T {cuts the low-threshold second stage off while disabled} 990 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 0 0 0 {name=M5 W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 970 30 0 0 {name=l41 lab=S2}
C {lab_pin.sym} 930 0 0 0 {name=l42 lab=A}
C {lab_pin.sym} 970 -30 0 0 {name=l43 lab=VS5}
C {lab_pin.sym} 970 0 0 0 {name=l44 lab=VDD}
T {second stage; twice the load density, small gate for speed} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 200 0 0 {name=M6 W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 170 0 0 {name=l45 lab=S2}
C {lab_pin.sym} 930 200 0 0 {name=l46 lab=IBIAS}
C {lab_pin.sym} 970 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 970 200 0 0 {name=l48 lab=VSS}
T {second-stage sink, 10 uA} 990 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 400 0 0 {name=MS2OFF W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 370 0 0 {name=l49 lab=S2}
C {lab_pin.sym} 930 400 0 0 {name=l50 lab=ENB}
C {lab_pin.sym} 970 430 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 970 400 0 0 {name=l52 lab=VSS}
T {holds OUT low while disabled} 990 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MO1P W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l53 lab=O1}
C {lab_pin.sym} 1180 0 0 0 {name=l54 lab=S2}
C {lab_pin.sym} 1220 -30 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l56 lab=VDD}
T {output inverter; L=0.35 against hot off-state leakage} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MO1N W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 90 0 0 {name=l57 lab=O1}
C {lab_pin.sym} 1180 120 0 0 {name=l58 lab=S2}
C {lab_pin.sym} 1220 150 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 120 0 0 {name=l60 lab=VSS}
T {output inverter} 1240 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 0 0 0 {name=MO2P W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 30 0 0 {name=l61 lab=OUT}
C {lab_pin.sym} 1430 0 0 0 {name=l62 lab=O1}
C {lab_pin.sym} 1470 -30 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1470 0 0 0 {name=l64 lab=VDD}
T {output inverter; L=0.35 against hot off-state leakage} 1490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 120 0 0 {name=MO2N W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 90 0 0 {name=l65 lab=OUT}
C {lab_pin.sym} 1430 120 0 0 {name=l66 lab=O1}
C {lab_pin.sym} 1470 150 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1470 120 0 0 {name=l68 lab=VSS}
T {output inverter} 1490 100 0 0 0.2 0.2 {}
