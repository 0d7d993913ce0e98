v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hostim stack gate bias} -200 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDDH}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=VSTACK}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=VHOLD}
C {sky130_fd_pr/res_high_po.sym} 200 -100 0 0 {name=RTOP W=0.35 L=714 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -130 0 0 {name=l1 lab=VDDH}
C {lab_pin.sym} 200 -70 0 0 {name=l2 lab=VSTACK}
C {lab_pin.sym} 180 -100 0 0 {name=l3 lab=VSS}
T {upper strip; long for 2.4 uA from 5 V} 240 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 100 0 0 {name=MD W=100 L=10 nf=1 mult=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l4 lab=VSTACK}
C {lab_pin.sym} 180 100 0 0 {name=l5 lab=VHOLD}
C {lab_pin.sym} 220 130 0 0 {name=l6 lab=VHOLD}
C {lab_pin.sym} 220 100 0 0 {name=l7 lab=VSTACK}
T {hold diode; W/L of 476 hold devices, same length bin} 240 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=RLOW1 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 270 0 0 {name=l8 lab=VHOLD}
C {lab_pin.sym} 200 330 0 0 {name=l9 lab=NLOW}
C {lab_pin.sym} 180 300 0 0 {name=l10 lab=VSS}
T {lower strip; with the diode puts VSTACK near 2/3 VDDH} 240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RLOW2 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l11 lab=NLOW}
C {lab_pin.sym} 400 330 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l13 lab=VSS}
T {lower strip; with the diode puts VSTACK near 2/3 VDDH} 440 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -100 0 0 {name=MCAP W=20 L=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 580 -100 0 0 {name=l15 lab=VSTACK}
C {lab_pin.sym} 620 -70 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 620 -100 0 0 {name=l17 lab=VSS}
T {VSTACK reservoir, 1.2 pF} 640 -120 0 0 0.2 0.2 {}
