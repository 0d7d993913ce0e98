v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hostim calibration load} -200 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VCAL}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=VREF}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=RREF1 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 200 230 0 0 {name=l2 lab=NR1}
C {lab_pin.sym} 180 200 0 0 {name=l3 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=RREF2 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l4 lab=NR1}
C {lab_pin.sym} 400 230 0 0 {name=l5 lab=NR2}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=RREF3 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l7 lab=NR2}
C {lab_pin.sym} 600 230 0 0 {name=l8 lab=NR3}
C {lab_pin.sym} 580 200 0 0 {name=l9 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=RREF4 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 0 {name=l10 lab=NR3}
C {lab_pin.sym} 800 230 0 0 {name=l11 lab=NR4}
C {lab_pin.sym} 780 200 0 0 {name=l12 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=RREF5 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 0 {name=l13 lab=NR4}
C {lab_pin.sym} 1000 230 0 0 {name=l14 lab=NR5}
C {lab_pin.sym} 980 200 0 0 {name=l15 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 1040 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=RREF6 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 0 {name=l16 lab=NR5}
C {lab_pin.sym} 1200 230 0 0 {name=l17 lab=NR6}
C {lab_pin.sym} 1180 200 0 0 {name=l18 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 1240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=RREF7 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 170 0 0 {name=l19 lab=NR6}
C {lab_pin.sym} 1400 230 0 0 {name=l20 lab=NR7}
C {lab_pin.sym} 1380 200 0 0 {name=l21 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 1440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=RREF8 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 170 0 0 {name=l22 lab=NR7}
C {lab_pin.sym} 1600 230 0 0 {name=l23 lab=NR8}
C {lab_pin.sym} 1580 200 0 0 {name=l24 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 1640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 200 0 0 {name=RREF9 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 170 0 0 {name=l25 lab=NR8}
C {lab_pin.sym} 1800 230 0 0 {name=l26 lab=NR9}
C {lab_pin.sym} 1780 200 0 0 {name=l27 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 1840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=RREF10 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 0 0 {name=l28 lab=NR9}
C {lab_pin.sym} 2000 230 0 0 {name=l29 lab=NR10}
C {lab_pin.sym} 1980 200 0 0 {name=l30 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 2040 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 200 0 0 {name=RREF11 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 170 0 0 {name=l31 lab=NR10}
C {lab_pin.sym} 2200 230 0 0 {name=l32 lab=NR11}
C {lab_pin.sym} 2180 200 0 0 {name=l33 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 2240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 200 0 0 {name=RREF12 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 170 0 0 {name=l34 lab=NR11}
C {lab_pin.sym} 2400 230 0 0 {name=l35 lab=NR12}
C {lab_pin.sym} 2380 200 0 0 {name=l36 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 2440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 200 0 0 {name=RREF13 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 170 0 0 {name=l37 lab=NR12}
C {lab_pin.sym} 2600 230 0 0 {name=l38 lab=NR13}
C {lab_pin.sym} 2580 200 0 0 {name=l39 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 2640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 200 0 0 {name=RREF14 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 170 0 0 {name=l40 lab=NR13}
C {lab_pin.sym} 2800 230 0 0 {name=l41 lab=NR14}
C {lab_pin.sym} 2780 200 0 0 {name=l42 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 2840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 200 0 0 {name=RREF15 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 170 0 0 {name=l43 lab=NR14}
C {lab_pin.sym} 3000 230 0 0 {name=l44 lab=NR15}
C {lab_pin.sym} 2980 200 0 0 {name=l45 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 3040 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 200 0 0 {name=RREF16 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 170 0 0 {name=l46 lab=NR15}
C {lab_pin.sym} 3200 230 0 0 {name=l47 lab=NR16}
C {lab_pin.sym} 3180 200 0 0 {name=l48 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 3240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3400 200 0 0 {name=RREF17 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3400 170 0 0 {name=l49 lab=NR16}
C {lab_pin.sym} 3400 230 0 0 {name=l50 lab=NR17}
C {lab_pin.sym} 3380 200 0 0 {name=l51 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 3440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 450 0 0 {name=RREF18 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 420 0 0 {name=l52 lab=NR17}
C {lab_pin.sym} 200 480 0 0 {name=l53 lab=NR18}
C {lab_pin.sym} 180 450 0 0 {name=l54 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 240 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 450 0 0 {name=RREF19 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 420 0 0 {name=l55 lab=NR18}
C {lab_pin.sym} 400 480 0 0 {name=l56 lab=NR19}
C {lab_pin.sym} 380 450 0 0 {name=l57 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 440 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 450 0 0 {name=RREF20 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 420 0 0 {name=l58 lab=NR19}
C {lab_pin.sym} 600 480 0 0 {name=l59 lab=NR20}
C {lab_pin.sym} 580 450 0 0 {name=l60 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 640 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 450 0 0 {name=RREF21 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 420 0 0 {name=l61 lab=NR20}
C {lab_pin.sym} 800 480 0 0 {name=l62 lab=NR21}
C {lab_pin.sym} 780 450 0 0 {name=l63 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 840 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 450 0 0 {name=RREF22 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 420 0 0 {name=l64 lab=NR21}
C {lab_pin.sym} 1000 480 0 0 {name=l65 lab=NR22}
C {lab_pin.sym} 980 450 0 0 {name=l66 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 1040 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 450 0 0 {name=RREF23 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 420 0 0 {name=l67 lab=NR22}
C {lab_pin.sym} 1200 480 0 0 {name=l68 lab=NR23}
C {lab_pin.sym} 1180 450 0 0 {name=l69 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 1240 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 450 0 0 {name=RREF24 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 420 0 0 {name=l70 lab=NR23}
C {lab_pin.sym} 1400 480 0 0 {name=l71 lab=NR24}
C {lab_pin.sym} 1380 450 0 0 {name=l72 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 1440 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 450 0 0 {name=RREF25 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 420 0 0 {name=l73 lab=NR24}
C {lab_pin.sym} 1600 480 0 0 {name=l74 lab=NR25}
C {lab_pin.sym} 1580 450 0 0 {name=l75 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 1640 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 450 0 0 {name=RREF26 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 420 0 0 {name=l76 lab=NR25}
C {lab_pin.sym} 1800 480 0 0 {name=l77 lab=NR26}
C {lab_pin.sym} 1780 450 0 0 {name=l78 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 1840 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 450 0 0 {name=RREF27 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 420 0 0 {name=l79 lab=NR26}
C {lab_pin.sym} 2000 480 0 0 {name=l80 lab=NR27}
C {lab_pin.sym} 1980 450 0 0 {name=l81 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 2040 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 450 0 0 {name=RREF28 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 420 0 0 {name=l82 lab=NR27}
C {lab_pin.sym} 2200 480 0 0 {name=l83 lab=NR28}
C {lab_pin.sym} 2180 450 0 0 {name=l84 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 2240 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 450 0 0 {name=RREF29 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 420 0 0 {name=l85 lab=NR28}
C {lab_pin.sym} 2400 480 0 0 {name=l86 lab=NR29}
C {lab_pin.sym} 2380 450 0 0 {name=l87 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 2440 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 450 0 0 {name=RREF30 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 420 0 0 {name=l88 lab=NR29}
C {lab_pin.sym} 2600 480 0 0 {name=l89 lab=NR30}
C {lab_pin.sym} 2580 450 0 0 {name=l90 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 2640 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 450 0 0 {name=RREF31 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 420 0 0 {name=l91 lab=NR30}
C {lab_pin.sym} 2800 480 0 0 {name=l92 lab=NR31}
C {lab_pin.sym} 2780 450 0 0 {name=l93 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 2840 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 450 0 0 {name=RREF32 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 420 0 0 {name=l94 lab=NR31}
C {lab_pin.sym} 3000 480 0 0 {name=l95 lab=NR32}
C {lab_pin.sym} 2980 450 0 0 {name=l96 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 3040 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 450 0 0 {name=RREF33 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 420 0 0 {name=l97 lab=NR32}
C {lab_pin.sym} 3200 480 0 0 {name=l98 lab=NR33}
C {lab_pin.sym} 3180 450 0 0 {name=l99 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 3240 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3400 450 0 0 {name=RREF34 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3400 420 0 0 {name=l100 lab=NR33}
C {lab_pin.sym} 3400 480 0 0 {name=l101 lab=NR34}
C {lab_pin.sym} 3380 450 0 0 {name=l102 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 3440 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 700 0 0 {name=RREF35 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 670 0 0 {name=l103 lab=NR34}
C {lab_pin.sym} 200 730 0 0 {name=l104 lab=NR35}
C {lab_pin.sym} 180 700 0 0 {name=l105 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 700 0 0 {name=RREF36 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 670 0 0 {name=l106 lab=NR35}
C {lab_pin.sym} 400 730 0 0 {name=l107 lab=NR36}
C {lab_pin.sym} 380 700 0 0 {name=l108 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 440 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 700 0 0 {name=RREF37 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 670 0 0 {name=l109 lab=NR36}
C {lab_pin.sym} 600 730 0 0 {name=l110 lab=NR37}
C {lab_pin.sym} 580 700 0 0 {name=l111 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 640 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 700 0 0 {name=RREF38 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 670 0 0 {name=l112 lab=NR37}
C {lab_pin.sym} 800 730 0 0 {name=l113 lab=NR38}
C {lab_pin.sym} 780 700 0 0 {name=l114 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 700 0 0 {name=RREF39 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 670 0 0 {name=l115 lab=NR38}
C {lab_pin.sym} 1000 730 0 0 {name=l116 lab=NR39}
C {lab_pin.sym} 980 700 0 0 {name=l117 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 1040 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 700 0 0 {name=RREF40 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 670 0 0 {name=l118 lab=NR39}
C {lab_pin.sym} 1200 730 0 0 {name=l119 lab=NR40}
C {lab_pin.sym} 1180 700 0 0 {name=l120 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 1240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 700 0 0 {name=RREF41 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 670 0 0 {name=l121 lab=NR40}
C {lab_pin.sym} 1400 730 0 0 {name=l122 lab=NR41}
C {lab_pin.sym} 1380 700 0 0 {name=l123 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 1440 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 700 0 0 {name=RREF42 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 670 0 0 {name=l124 lab=NR41}
C {lab_pin.sym} 1600 730 0 0 {name=l125 lab=NR42}
C {lab_pin.sym} 1580 700 0 0 {name=l126 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 1640 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 700 0 0 {name=RREF43 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 670 0 0 {name=l127 lab=NR42}
C {lab_pin.sym} 1800 730 0 0 {name=l128 lab=NR43}
C {lab_pin.sym} 1780 700 0 0 {name=l129 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 1840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 700 0 0 {name=RREF44 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 670 0 0 {name=l130 lab=NR43}
C {lab_pin.sym} 2000 730 0 0 {name=l131 lab=NR44}
C {lab_pin.sym} 1980 700 0 0 {name=l132 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 2040 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 700 0 0 {name=RREF45 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 670 0 0 {name=l133 lab=NR44}
C {lab_pin.sym} 2200 730 0 0 {name=l134 lab=NR45}
C {lab_pin.sym} 2180 700 0 0 {name=l135 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 2240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 700 0 0 {name=RREF46 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 670 0 0 {name=l136 lab=NR45}
C {lab_pin.sym} 2400 730 0 0 {name=l137 lab=NR46}
C {lab_pin.sym} 2380 700 0 0 {name=l138 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 2440 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 700 0 0 {name=RREF47 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 670 0 0 {name=l139 lab=NR46}
C {lab_pin.sym} 2600 730 0 0 {name=l140 lab=NR47}
C {lab_pin.sym} 2580 700 0 0 {name=l141 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 2640 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 700 0 0 {name=RREF48 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 670 0 0 {name=l142 lab=NR47}
C {lab_pin.sym} 2800 730 0 0 {name=l143 lab=NR48}
C {lab_pin.sym} 2780 700 0 0 {name=l144 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 2840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 700 0 0 {name=RREF49 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 670 0 0 {name=l145 lab=NR48}
C {lab_pin.sym} 3000 730 0 0 {name=l146 lab=NR49}
C {lab_pin.sym} 2980 700 0 0 {name=l147 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 3040 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 700 0 0 {name=RREF50 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 670 0 0 {name=l148 lab=NR49}
C {lab_pin.sym} 3200 730 0 0 {name=l149 lab=NR50}
C {lab_pin.sym} 3180 700 0 0 {name=l150 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 3240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3400 700 0 0 {name=RREF51 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3400 670 0 0 {name=l151 lab=NR50}
C {lab_pin.sym} 3400 730 0 0 {name=l152 lab=VREF}
C {lab_pin.sym} 3380 700 0 0 {name=l153 lab=VSS}
T {R_ref unit, 1 kOhm; 51 in series} 3440 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=RD00 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1170 0 0 {name=l154 lab=VDD}
C {lab_pin.sym} 200 1230 0 0 {name=l155 lab=ND0A}
C {lab_pin.sym} 180 1200 0 0 {name=l156 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 240 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1450 0 0 {name=RD01 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1420 0 0 {name=l157 lab=ND0A}
C {lab_pin.sym} 200 1480 0 0 {name=l158 lab=ND0B}
C {lab_pin.sym} 180 1450 0 0 {name=l159 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 240 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1700 0 0 {name=RD02 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1670 0 0 {name=l160 lab=ND0B}
C {lab_pin.sym} 200 1730 0 0 {name=l161 lab=ND0C}
C {lab_pin.sym} 180 1700 0 0 {name=l162 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 240 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1950 0 0 {name=RD03 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1920 0 0 {name=l163 lab=ND0C}
C {lab_pin.sym} 200 1980 0 0 {name=l164 lab=VCAL}
C {lab_pin.sym} 180 1950 0 0 {name=l165 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 240 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=RD10 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1170 0 0 {name=l166 lab=VDD}
C {lab_pin.sym} 400 1230 0 0 {name=l167 lab=ND1A}
C {lab_pin.sym} 380 1200 0 0 {name=l168 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 440 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1450 0 0 {name=RD11 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1420 0 0 {name=l169 lab=ND1A}
C {lab_pin.sym} 400 1480 0 0 {name=l170 lab=ND1B}
C {lab_pin.sym} 380 1450 0 0 {name=l171 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 440 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1700 0 0 {name=RD12 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1670 0 0 {name=l172 lab=ND1B}
C {lab_pin.sym} 400 1730 0 0 {name=l173 lab=ND1C}
C {lab_pin.sym} 380 1700 0 0 {name=l174 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 440 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1950 0 0 {name=RD13 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1920 0 0 {name=l175 lab=ND1C}
C {lab_pin.sym} 400 1980 0 0 {name=l176 lab=VCAL}
C {lab_pin.sym} 380 1950 0 0 {name=l177 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 440 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=RD20 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1170 0 0 {name=l178 lab=VDD}
C {lab_pin.sym} 600 1230 0 0 {name=l179 lab=ND2A}
C {lab_pin.sym} 580 1200 0 0 {name=l180 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 640 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1450 0 0 {name=RD21 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1420 0 0 {name=l181 lab=ND2A}
C {lab_pin.sym} 600 1480 0 0 {name=l182 lab=ND2B}
C {lab_pin.sym} 580 1450 0 0 {name=l183 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 640 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1700 0 0 {name=RD22 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1670 0 0 {name=l184 lab=ND2B}
C {lab_pin.sym} 600 1730 0 0 {name=l185 lab=ND2C}
C {lab_pin.sym} 580 1700 0 0 {name=l186 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 640 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1950 0 0 {name=RD23 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1920 0 0 {name=l187 lab=ND2C}
C {lab_pin.sym} 600 1980 0 0 {name=l188 lab=VCAL}
C {lab_pin.sym} 580 1950 0 0 {name=l189 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 640 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=RD30 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1170 0 0 {name=l190 lab=VDD}
C {lab_pin.sym} 800 1230 0 0 {name=l191 lab=ND3A}
C {lab_pin.sym} 780 1200 0 0 {name=l192 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 840 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1450 0 0 {name=RD31 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1420 0 0 {name=l193 lab=ND3A}
C {lab_pin.sym} 800 1480 0 0 {name=l194 lab=ND3B}
C {lab_pin.sym} 780 1450 0 0 {name=l195 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 840 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1700 0 0 {name=RD32 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1670 0 0 {name=l196 lab=ND3B}
C {lab_pin.sym} 800 1730 0 0 {name=l197 lab=ND3C}
C {lab_pin.sym} 780 1700 0 0 {name=l198 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 840 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1950 0 0 {name=RD33 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1920 0 0 {name=l199 lab=ND3C}
C {lab_pin.sym} 800 1980 0 0 {name=l200 lab=VCAL}
C {lab_pin.sym} 780 1950 0 0 {name=l201 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 840 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1200 0 0 {name=RD40 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1170 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} 1000 1230 0 0 {name=l203 lab=ND4A}
C {lab_pin.sym} 980 1200 0 0 {name=l204 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 1040 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1450 0 0 {name=RD41 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1420 0 0 {name=l205 lab=ND4A}
C {lab_pin.sym} 1000 1480 0 0 {name=l206 lab=ND4B}
C {lab_pin.sym} 980 1450 0 0 {name=l207 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 1040 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1700 0 0 {name=RD42 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1670 0 0 {name=l208 lab=ND4B}
C {lab_pin.sym} 1000 1730 0 0 {name=l209 lab=ND4C}
C {lab_pin.sym} 980 1700 0 0 {name=l210 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 1040 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1950 0 0 {name=RD43 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1920 0 0 {name=l211 lab=ND4C}
C {lab_pin.sym} 1000 1980 0 0 {name=l212 lab=VCAL}
C {lab_pin.sym} 980 1950 0 0 {name=l213 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 1040 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=RD50 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l214 lab=VDD}
C {lab_pin.sym} 1200 1230 0 0 {name=l215 lab=ND5A}
C {lab_pin.sym} 1180 1200 0 0 {name=l216 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 1240 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1450 0 0 {name=RD51 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1420 0 0 {name=l217 lab=ND5A}
C {lab_pin.sym} 1200 1480 0 0 {name=l218 lab=ND5B}
C {lab_pin.sym} 1180 1450 0 0 {name=l219 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 1240 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1700 0 0 {name=RD52 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1670 0 0 {name=l220 lab=ND5B}
C {lab_pin.sym} 1200 1730 0 0 {name=l221 lab=ND5C}
C {lab_pin.sym} 1180 1700 0 0 {name=l222 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 1240 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1950 0 0 {name=RD53 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1920 0 0 {name=l223 lab=ND5C}
C {lab_pin.sym} 1200 1980 0 0 {name=l224 lab=VCAL}
C {lab_pin.sym} 1180 1950 0 0 {name=l225 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 1240 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1200 0 0 {name=RD60 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1170 0 0 {name=l226 lab=VDD}
C {lab_pin.sym} 1400 1230 0 0 {name=l227 lab=ND6A}
C {lab_pin.sym} 1380 1200 0 0 {name=l228 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 1440 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1450 0 0 {name=RD61 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1420 0 0 {name=l229 lab=ND6A}
C {lab_pin.sym} 1400 1480 0 0 {name=l230 lab=ND6B}
C {lab_pin.sym} 1380 1450 0 0 {name=l231 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 1440 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1700 0 0 {name=RD62 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1670 0 0 {name=l232 lab=ND6B}
C {lab_pin.sym} 1400 1730 0 0 {name=l233 lab=ND6C}
C {lab_pin.sym} 1380 1700 0 0 {name=l234 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 1440 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1950 0 0 {name=RD63 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1920 0 0 {name=l235 lab=ND6C}
C {lab_pin.sym} 1400 1980 0 0 {name=l236 lab=VCAL}
C {lab_pin.sym} 1380 1950 0 0 {name=l237 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 1440 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=RD70 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l238 lab=VDD}
C {lab_pin.sym} 1600 1230 0 0 {name=l239 lab=ND7A}
C {lab_pin.sym} 1580 1200 0 0 {name=l240 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 1640 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1450 0 0 {name=RD71 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1420 0 0 {name=l241 lab=ND7A}
C {lab_pin.sym} 1600 1480 0 0 {name=l242 lab=ND7B}
C {lab_pin.sym} 1580 1450 0 0 {name=l243 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 1640 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1700 0 0 {name=RD72 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1670 0 0 {name=l244 lab=ND7B}
C {lab_pin.sym} 1600 1730 0 0 {name=l245 lab=ND7C}
C {lab_pin.sym} 1580 1700 0 0 {name=l246 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 1640 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1950 0 0 {name=RD73 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1920 0 0 {name=l247 lab=ND7C}
C {lab_pin.sym} 1600 1980 0 0 {name=l248 lab=VCAL}
C {lab_pin.sym} 1580 1950 0 0 {name=l249 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 1640 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1200 0 0 {name=RD80 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1170 0 0 {name=l250 lab=VDD}
C {lab_pin.sym} 1800 1230 0 0 {name=l251 lab=ND8A}
C {lab_pin.sym} 1780 1200 0 0 {name=l252 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 1840 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1450 0 0 {name=RD81 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1420 0 0 {name=l253 lab=ND8A}
C {lab_pin.sym} 1800 1480 0 0 {name=l254 lab=ND8B}
C {lab_pin.sym} 1780 1450 0 0 {name=l255 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 1840 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1700 0 0 {name=RD82 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1670 0 0 {name=l256 lab=ND8B}
C {lab_pin.sym} 1800 1730 0 0 {name=l257 lab=ND8C}
C {lab_pin.sym} 1780 1700 0 0 {name=l258 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 1840 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1950 0 0 {name=RD83 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1920 0 0 {name=l259 lab=ND8C}
C {lab_pin.sym} 1800 1980 0 0 {name=l260 lab=VCAL}
C {lab_pin.sym} 1780 1950 0 0 {name=l261 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 1840 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=RD90 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l262 lab=VDD}
C {lab_pin.sym} 2000 1230 0 0 {name=l263 lab=ND9A}
C {lab_pin.sym} 1980 1200 0 0 {name=l264 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 2040 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1450 0 0 {name=RD91 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1420 0 0 {name=l265 lab=ND9A}
C {lab_pin.sym} 2000 1480 0 0 {name=l266 lab=ND9B}
C {lab_pin.sym} 1980 1450 0 0 {name=l267 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 2040 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1700 0 0 {name=RD92 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1670 0 0 {name=l268 lab=ND9B}
C {lab_pin.sym} 2000 1730 0 0 {name=l269 lab=ND9C}
C {lab_pin.sym} 1980 1700 0 0 {name=l270 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 2040 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1950 0 0 {name=RD93 W=5.73 L=16.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1920 0 0 {name=l271 lab=ND9C}
C {lab_pin.sym} 2000 1980 0 0 {name=l272 lab=VCAL}
C {lab_pin.sym} 1980 1950 0 0 {name=l273 lab=VSS}
T {R_d unit; 40 units for 0.06% sigma} 2040 1930 0 0 0.2 0.2 {}
