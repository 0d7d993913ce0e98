v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=ANODE}
C {ipin.sym} 0 40 0 0 {name=p2 lab=GATE}
C {iopin.sym} 0 80 0 0 {name=p3 lab=CATH}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VSS}
T {Thick-oxide switch} 160 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -40 0 0 {name=M1 W=16 L=0.5 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {about 400 Ohm on at 4.5 V gate drive, less than half of leg 3} 240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -70 0 0 {name=l1 lab=ANODE}
C {lab_pin.sym} 180 -40 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 220 -10 0 0 {name=l3 lab=MID}
C {lab_pin.sym} 220 -40 0 0 {name=l4 lab=ANODE}
T {Leg resistor} 160 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 180 0 0 {name=R1 W=2.85 L=3.78 model=res_high_po spiceprefix=X mult=1}
T {1.3 squares and two heads, 0.6 kOhm; the leg is 1 kOhm with the switch} 240 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 150 0 0 {name=l5 lab=MID}
C {lab_pin.sym} 200 210 0 0 {name=l6 lab=CATH}
C {lab_pin.sym} 180 180 0 0 {name=l7 lab=VSS}
