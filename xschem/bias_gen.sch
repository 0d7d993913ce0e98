v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hostim bias generator} -200 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=IREF}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} -200 -50 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -200 -20 0 0 {name=p7 lab=TRIM3}
C {ipin.sym} -200 10 0 0 {name=p8 lab=TRIM4}
C {ipin.sym} -200 40 0 0 {name=p9 lab=CMP_EN}
C {opin.sym} -200 70 0 0 {name=p10 lab=VBP}
C {opin.sym} -200 100 0 0 {name=p11 lab=VBPC}
C {opin.sym} -200 130 0 0 {name=p12 lab=IB_CN}
C {opin.sym} -200 160 0 0 {name=p13 lab=IB_CMP}
C {opin.sym} -200 190 0 0 {name=p14 lab=IRC}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mreference[24:0] W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=ref_drain}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {IREF diode, 25 units of 0.04 IREF, 1/20 for a Vov near 0.2 V, drain held with the copy's near 0.45 V} 240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mtrim_base[20:0] W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 820 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=VSS}
T {0.84 IREF, 21 units} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=Mtrim_feed[3:0] W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 lab=trim_feed}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 1420 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=VSS}
T {0.16 IREF for the trim reference} 1440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Mtrim_turn_diode W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l14 lab=trim_feed}
C {lab_pin.sym} 2020 30 0 0 {name=l15 lab=trim_feed}
C {lab_pin.sym} 2020 0 0 0 {name=l16 lab=VDD}
T {turns the feed toward the trim diode, W/L = 2 leaves the feed 0.5 V at ss_cold} 2040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=Mtrim_turn W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 180 300 0 0 {name=l18 lab=trim_feed}
C {lab_pin.sym} 220 330 0 0 {name=l19 lab=trim_gate}
C {lab_pin.sym} 220 300 0 0 {name=l20 lab=VDD}
T {1:1, its error scales every step alike} 240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=Mtrim_diode[15:0] W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l21 lab=trim_gate}
C {lab_pin.sym} 780 300 0 0 {name=l22 lab=trim_gate}
C {lab_pin.sym} 820 330 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l24 lab=VSS}
T {trim reference, 0.01 IREF a unit} 840 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=Mtrim_bit0 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l25 lab=trim_d0}
C {lab_pin.sym} 1380 300 0 0 {name=l26 lab=trim_gate}
C {lab_pin.sym} 1420 330 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1420 300 0 0 {name=l28 lab=VSS}
T {1%: 1 parallel trim unit} 1440 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=Mtrim_bit1[1:0] W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l29 lab=trim_d1}
C {lab_pin.sym} 1980 300 0 0 {name=l30 lab=trim_gate}
C {lab_pin.sym} 2020 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2020 300 0 0 {name=l32 lab=VSS}
T {2%: 2 parallel trim units} 2040 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=Mtrim_bit2[3:0] W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l33 lab=trim_d2}
C {lab_pin.sym} 180 600 0 0 {name=l34 lab=trim_gate}
C {lab_pin.sym} 220 630 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l36 lab=VSS}
T {4%: 4 parallel trim units} 240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=Mtrim_bit3[7:0] W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l37 lab=trim_d3}
C {lab_pin.sym} 780 600 0 0 {name=l38 lab=trim_gate}
C {lab_pin.sym} 820 630 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l40 lab=VSS}
T {8%: 8 parallel trim units} 840 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=Mtrim_bit4[15:0] W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l41 lab=trim_d4}
C {lab_pin.sym} 1380 600 0 0 {name=l42 lab=trim_gate}
C {lab_pin.sym} 1420 630 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1420 600 0 0 {name=l44 lab=VSS}
T {16%: 16 parallel trim units} 1440 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=Mtrim_switch0 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l45 lab=VBP}
C {lab_pin.sym} 1980 600 0 0 {name=l46 lab=TRIM0}
C {lab_pin.sym} 2020 630 0 0 {name=l47 lab=trim_d0}
C {lab_pin.sym} 2020 600 0 0 {name=l48 lab=VSS}
T {series switch, mV drop} 2040 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=Mtrim_switch1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l49 lab=VBP}
C {lab_pin.sym} 180 900 0 0 {name=l50 lab=TRIM1}
C {lab_pin.sym} 220 930 0 0 {name=l51 lab=trim_d1}
C {lab_pin.sym} 220 900 0 0 {name=l52 lab=VSS}
T {series switch, mV drop} 240 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=Mtrim_switch2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l53 lab=VBP}
C {lab_pin.sym} 780 900 0 0 {name=l54 lab=TRIM2}
C {lab_pin.sym} 820 930 0 0 {name=l55 lab=trim_d2}
C {lab_pin.sym} 820 900 0 0 {name=l56 lab=VSS}
T {series switch, mV drop} 840 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=Mtrim_switch3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l57 lab=VBP}
C {lab_pin.sym} 1380 900 0 0 {name=l58 lab=TRIM3}
C {lab_pin.sym} 1420 930 0 0 {name=l59 lab=trim_d3}
C {lab_pin.sym} 1420 900 0 0 {name=l60 lab=VSS}
T {series switch, mV drop} 1440 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=Mtrim_switch4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l61 lab=VBP}
C {lab_pin.sym} 1980 900 0 0 {name=l62 lab=TRIM4}
C {lab_pin.sym} 2020 930 0 0 {name=l63 lab=trim_d4}
C {lab_pin.sym} 2020 900 0 0 {name=l64 lab=VSS}
T {series switch, mV drop} 2040 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=Mref_source[15:0] W=1.5 L=6 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 180 1200 0 0 {name=l66 lab=VBP}
C {lab_pin.sym} 220 1230 0 0 {name=l67 lab=ref_tail}
C {lab_pin.sym} 220 1200 0 0 {name=l68 lab=VDD}
T {unit source replica} 240 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=Mref_cascode[15:0] W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l69 lab=ref_tail}
C {lab_pin.sym} 780 1200 0 0 {name=l70 lab=VBPC}
C {lab_pin.sym} 820 1230 0 0 {name=l71 lab=VBP}
C {lab_pin.sym} 820 1200 0 0 {name=l72 lab=VDD}
T {unit cascode replica} 840 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=Mcascode_sink W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l73 lab=VBPC}
C {lab_pin.sym} 1380 1200 0 0 {name=l74 lab=IREF}
C {lab_pin.sym} 1420 1230 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1420 1200 0 0 {name=l76 lab=VSS}
T {0.04 IREF} 1440 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=Mcascode_diode W=0.5 L=8 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1980 1200 0 0 {name=l78 lab=VBPC}
C {lab_pin.sym} 2020 1230 0 0 {name=l79 lab=VBPC}
C {lab_pin.sym} 2020 1200 0 0 {name=l80 lab=VDD}
T {narrow diode, Vsg = unit Vds + cascode Vsg} 2040 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=Mbias_sink[24:0] W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l81 lab=pbias}
C {lab_pin.sym} 180 1500 0 0 {name=l82 lab=IREF}
C {lab_pin.sym} 220 1530 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 220 1500 0 0 {name=l84 lab=VSS}
T {1.0 IREF} 240 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=Mbias_diode W=20 L=2 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 780 1500 0 0 {name=l86 lab=pbias}
C {lab_pin.sym} 820 1530 0 0 {name=l87 lab=pbias}
C {lab_pin.sym} 820 1500 0 0 {name=l88 lab=VDD}
T {wide, low Vdsat at the outputs} 840 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1500 0 0 {name=Mcn_source W=20 L=2 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1380 1500 0 0 {name=l90 lab=pbias}
C {lab_pin.sym} 1420 1530 0 0 {name=l91 lab=IB_CN}
C {lab_pin.sym} 1420 1500 0 0 {name=l92 lab=VDD}
T {1:1} 1440 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1500 0 0 {name=Mcmp_source W=20 L=2 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1980 1500 0 0 {name=l94 lab=pbias}
C {lab_pin.sym} 2020 1530 0 0 {name=l95 lab=cmp_tail}
C {lab_pin.sym} 2020 1500 0 0 {name=l96 lab=VDD}
T {1:1} 2040 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=Mcmp_switch W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l97 lab=cmp_tail}
C {lab_pin.sym} 180 1800 0 0 {name=l98 lab=CMP_EN_B}
C {lab_pin.sym} 220 1830 0 0 {name=l99 lab=IB_CMP}
C {lab_pin.sym} 220 1800 0 0 {name=l100 lab=VDD}
T {series switch} 240 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=Menable_p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 780 1800 0 0 {name=l102 lab=CMP_EN}
C {lab_pin.sym} 820 1830 0 0 {name=l103 lab=CMP_EN_B}
C {lab_pin.sym} 820 1800 0 0 {name=l104 lab=VDD}
T {enable inverter} 840 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1800 0 0 {name=Menable_n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 0 {name=l105 lab=CMP_EN_B}
C {lab_pin.sym} 1380 1800 0 0 {name=l106 lab=CMP_EN}
C {lab_pin.sym} 1420 1830 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1420 1800 0 0 {name=l108 lab=VSS}
T {enable inverter} 1440 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=Mcopy[24:0] W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l109 lab=copy}
C {lab_pin.sym} 1980 1800 0 0 {name=l110 lab=IREF}
C {lab_pin.sym} 2020 1830 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2020 1800 0 0 {name=l112 lab=VSS}
T {1:1 IREF copy, the same units as the diode} 2040 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2100 0 0 {name=Mhalf_step0 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2070 0 0 {name=l113 lab=copy}
C {lab_pin.sym} 180 2100 0 0 {name=l114 lab=IREF}
C {lab_pin.sym} 220 2130 0 0 {name=l115 lab=half_step1}
C {lab_pin.sym} 220 2100 0 0 {name=l116 lab=VSS}
T {IREF/200: eight units in series} 240 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=Mhalf_step1 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2070 0 0 {name=l117 lab=half_step1}
C {lab_pin.sym} 780 2100 0 0 {name=l118 lab=IREF}
C {lab_pin.sym} 820 2130 0 0 {name=l119 lab=half_step2}
C {lab_pin.sym} 820 2100 0 0 {name=l120 lab=VSS}
T {IREF/200: eight units in series} 840 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2100 0 0 {name=Mhalf_step2 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2070 0 0 {name=l121 lab=half_step2}
C {lab_pin.sym} 1380 2100 0 0 {name=l122 lab=IREF}
C {lab_pin.sym} 1420 2130 0 0 {name=l123 lab=half_step3}
C {lab_pin.sym} 1420 2100 0 0 {name=l124 lab=VSS}
T {IREF/200: eight units in series} 1440 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2100 0 0 {name=Mhalf_step3 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 0 {name=l125 lab=half_step3}
C {lab_pin.sym} 1980 2100 0 0 {name=l126 lab=IREF}
C {lab_pin.sym} 2020 2130 0 0 {name=l127 lab=half_step4}
C {lab_pin.sym} 2020 2100 0 0 {name=l128 lab=VSS}
T {IREF/200: eight units in series} 2040 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2400 0 0 {name=Mhalf_step4 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l129 lab=half_step4}
C {lab_pin.sym} 180 2400 0 0 {name=l130 lab=IREF}
C {lab_pin.sym} 220 2430 0 0 {name=l131 lab=half_step5}
C {lab_pin.sym} 220 2400 0 0 {name=l132 lab=VSS}
T {IREF/200: eight units in series} 240 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=Mhalf_step5 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l133 lab=half_step5}
C {lab_pin.sym} 780 2400 0 0 {name=l134 lab=IREF}
C {lab_pin.sym} 820 2430 0 0 {name=l135 lab=half_step6}
C {lab_pin.sym} 820 2400 0 0 {name=l136 lab=VSS}
T {IREF/200: eight units in series} 840 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2400 0 0 {name=Mhalf_step6 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 0 {name=l137 lab=half_step6}
C {lab_pin.sym} 1380 2400 0 0 {name=l138 lab=IREF}
C {lab_pin.sym} 1420 2430 0 0 {name=l139 lab=half_step7}
C {lab_pin.sym} 1420 2400 0 0 {name=l140 lab=VSS}
T {IREF/200: eight units in series} 1440 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2400 0 0 {name=Mhalf_step7 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l141 lab=half_step7}
C {lab_pin.sym} 1980 2400 0 0 {name=l142 lab=IREF}
C {lab_pin.sym} 2020 2430 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 2020 2400 0 0 {name=l144 lab=VSS}
T {IREF/200: eight units in series} 2040 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2700 0 0 {name=Mcopy_cascode W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2670 0 0 {name=l145 lab=copy_top}
C {lab_pin.sym} 180 2700 0 0 {name=l146 lab=copy_gate}
C {lab_pin.sym} 220 2730 0 0 {name=l147 lab=copy}
C {lab_pin.sym} 220 2700 0 0 {name=l148 lab=VSS}
T {copy cascode, same device and current as the diode cascode} 240 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2700 0 0 {name=Mcopy_switch W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2670 0 0 {name=l149 lab=IRC}
C {lab_pin.sym} 780 2700 0 0 {name=l150 lab=CMP_EN}
C {lab_pin.sym} 820 2730 0 0 {name=l151 lab=copy_top}
C {lab_pin.sym} 820 2700 0 0 {name=l152 lab=VSS}
T {series switch} 840 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2700 0 0 {name=Mcopy_bias W=5 L=2 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2670 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 1380 2700 0 0 {name=l154 lab=pbias}
C {lab_pin.sym} 1420 2730 0 0 {name=l155 lab=copy_gate}
C {lab_pin.sym} 1420 2700 0 0 {name=l156 lab=VDD}
T {0.25 IREF} 1440 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2700 0 0 {name=Mcopy_gate W=2.5 L=1 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2670 0 0 {name=l157 lab=copy_gate}
C {lab_pin.sym} 1980 2700 0 0 {name=l158 lab=copy_gate}
C {lab_pin.sym} 2020 2730 0 0 {name=l159 lab=drain_level}
C {lab_pin.sym} 2020 2700 0 0 {name=l160 lab=VSS}
T {cascode gate level, cascode density at 0.25 IREF} 2040 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 3000 0 0 {name=Mdrain_level W=20 L=0.5 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2970 0 0 {name=l161 lab=drain_level}
C {lab_pin.sym} 180 3000 0 0 {name=l162 lab=drain_level}
C {lab_pin.sym} 220 3030 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 220 3000 0 0 {name=l164 lab=VSS}
T {LVT in weak inversion, sets both mirror drains at 0.39 to 0.50 V over the corners} 240 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3000 0 0 {name=Mdiode_cascode W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2970 0 0 {name=l165 lab=IREF}
C {lab_pin.sym} 780 3000 0 0 {name=l166 lab=copy_gate}
C {lab_pin.sym} 820 3030 0 0 {name=l167 lab=ref_drain}
C {lab_pin.sym} 820 3000 0 0 {name=l168 lab=VSS}
T {IREF diode cascode, 1 uA per square like the copy's} 840 2980 0 0 0.2 0.2 {}
