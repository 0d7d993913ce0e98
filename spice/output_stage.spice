* hostim output stage
.subckt output_stage VDD VSS VDDH IOUT IB_CN CAL
+ GRP_EN0 GRP_EN1 GRP_EN2 GRP_EN3 GRP_EN4 GRP_EN5 GRP_EN6 GRP_EN7 GRP_EN8 GRP_EN9 GRP_EN10 GRP_EN11
+ GRP_EN12 GRP_EN13 GRP_EN14 GRP_EN15 GRP_EN16 GRP_EN17 GRP_EN18 GRP_EN19 GRP_EN20 GRP_EN21 GRP_EN22 GRP_EN23
+ GRP_EN24 GRP_EN25 GRP_EN26 GRP_EN27 GRP_EN28 GRP_EN29 GRP_EN30 GRP_EN31 GRP_EN32 GRP_EN33 GRP_EN34 GRP_EN35
+ GRP_EN36 GRP_EN37 GRP_EN38 GRP_EN39 GRP_EN40 GRP_EN41 GRP_EN42 GRP_EN43 GRP_EN44 GRP_EN45 GRP_EN46 GRP_EN47
+ VCAL CATH1 CATH2 CATH3 CATH4

* Build the mirror reference and the cascode bias
* IOUT is the mirror gate line MG, and IB_CN is the cascode bias node VCN.
xref VSS IOUT IB_CN output_ref

* wire estimate, 1.2 mm of met2 along 48 slices and the reference
Cwire_mg IOUT VSS 0.2p
* wire estimate, 1.2 mm of met2 along 60 gate switches
Cwire_vcn IB_CN VSS 0.2p

* Bias the stack device gates from VDDH
xstack VDDH VSS VSTACK VHOLD stack_bias

* wire estimates, 1.2 mm of met2 along the 60 stack gates and the 48 hold devices
Cwire_vstack VSTACK VSS 0.2p
Cwire_vhold VHOLD VSS 0.2p

* Model the ground rail, 20 um of met3 at 0.047 Ohm/sq and a 25 um slice pitch
* The ground tap sits at the centre beside the reference. Each side holds 24 slices in
* blocks of eight ordered 1 2 3 4 4 3 2 1 by cathode group, so every group has the same
* mean distance from the tap, and slice n of a group sits left for even n, right for odd n.
rrail_l0 VSS rail_l0 0.059
rrail_l1 rail_l0 rail_l1 0.059
rrail_l2 rail_l1 rail_l2 0.059
rrail_l3 rail_l2 rail_l3 0.059
rrail_l4 rail_l3 rail_l4 0.059
rrail_l5 rail_l4 rail_l5 0.059
rrail_l6 rail_l5 rail_l6 0.059
rrail_l7 rail_l6 rail_l7 0.059
rrail_l8 rail_l7 rail_l8 0.059
rrail_l9 rail_l8 rail_l9 0.059
rrail_l10 rail_l9 rail_l10 0.059
rrail_l11 rail_l10 rail_l11 0.059
rrail_l12 rail_l11 rail_l12 0.059
rrail_l13 rail_l12 rail_l13 0.059
rrail_l14 rail_l13 rail_l14 0.059
rrail_l15 rail_l14 rail_l15 0.059
rrail_l16 rail_l15 rail_l16 0.059
rrail_l17 rail_l16 rail_l17 0.059
rrail_l18 rail_l17 rail_l18 0.059
rrail_l19 rail_l18 rail_l19 0.059
rrail_l20 rail_l19 rail_l20 0.059
rrail_l21 rail_l20 rail_l21 0.059
rrail_l22 rail_l21 rail_l22 0.059
rrail_l23 rail_l22 rail_l23 0.059
rrail_r0 VSS rail_r0 0.059
rrail_r1 rail_r0 rail_r1 0.059
rrail_r2 rail_r1 rail_r2 0.059
rrail_r3 rail_r2 rail_r3 0.059
rrail_r4 rail_r3 rail_r4 0.059
rrail_r5 rail_r4 rail_r5 0.059
rrail_r6 rail_r5 rail_r6 0.059
rrail_r7 rail_r6 rail_r7 0.059
rrail_r8 rail_r7 rail_r8 0.059
rrail_r9 rail_r8 rail_r9 0.059
rrail_r10 rail_r9 rail_r10 0.059
rrail_r11 rail_r10 rail_r11 0.059
rrail_r12 rail_r11 rail_r12 0.059
rrail_r13 rail_r12 rail_r13 0.059
rrail_r14 rail_r13 rail_r14 0.059
rrail_r15 rail_r14 rail_r15 0.059
rrail_r16 rail_r15 rail_r16 0.059
rrail_r17 rail_r16 rail_r17 0.059
rrail_r18 rail_r17 rail_r18 0.059
rrail_r19 rail_r18 rail_r19 0.059
rrail_r20 rail_r19 rail_r20 0.059
rrail_r21 rail_r20 rail_r21 0.059
rrail_r22 rail_r21 rail_r22 0.059
rrail_r23 rail_r22 rail_r23 0.059

* Sink cathode 1, twelve slices
xs0 VDD rail_l0 IOUT IB_CN GRP_EN0 X0 CATH1 VSTACK VHOLD output_slice
xs1 VDD rail_r0 IOUT IB_CN GRP_EN1 X1 CATH1 VSTACK VHOLD output_slice
xs2 VDD rail_l7 IOUT IB_CN GRP_EN2 X2 CATH1 VSTACK VHOLD output_slice
xs3 VDD rail_r7 IOUT IB_CN GRP_EN3 X3 CATH1 VSTACK VHOLD output_slice
xs4 VDD rail_l8 IOUT IB_CN GRP_EN4 X4 CATH1 VSTACK VHOLD output_slice
xs5 VDD rail_r8 IOUT IB_CN GRP_EN5 X5 CATH1 VSTACK VHOLD output_slice
xs6 VDD rail_l15 IOUT IB_CN GRP_EN6 X6 CATH1 VSTACK VHOLD output_slice
xs7 VDD rail_r15 IOUT IB_CN GRP_EN7 X7 CATH1 VSTACK VHOLD output_slice
xs8 VDD rail_l16 IOUT IB_CN GRP_EN8 X8 CATH1 VSTACK VHOLD output_slice
xs9 VDD rail_r16 IOUT IB_CN GRP_EN9 X9 CATH1 VSTACK VHOLD output_slice
xs10 VDD rail_l23 IOUT IB_CN GRP_EN10 X10 CATH1 VSTACK VHOLD output_slice
xs11 VDD rail_r23 IOUT IB_CN GRP_EN11 X11 CATH1 VSTACK VHOLD output_slice

* Sink cathode 2, twelve slices
xs12 VDD rail_l1 IOUT IB_CN GRP_EN12 X12 CATH2 VSTACK VHOLD output_slice
xs13 VDD rail_r1 IOUT IB_CN GRP_EN13 X13 CATH2 VSTACK VHOLD output_slice
xs14 VDD rail_l6 IOUT IB_CN GRP_EN14 X14 CATH2 VSTACK VHOLD output_slice
xs15 VDD rail_r6 IOUT IB_CN GRP_EN15 X15 CATH2 VSTACK VHOLD output_slice
xs16 VDD rail_l9 IOUT IB_CN GRP_EN16 X16 CATH2 VSTACK VHOLD output_slice
xs17 VDD rail_r9 IOUT IB_CN GRP_EN17 X17 CATH2 VSTACK VHOLD output_slice
xs18 VDD rail_l14 IOUT IB_CN GRP_EN18 X18 CATH2 VSTACK VHOLD output_slice
xs19 VDD rail_r14 IOUT IB_CN GRP_EN19 X19 CATH2 VSTACK VHOLD output_slice
xs20 VDD rail_l17 IOUT IB_CN GRP_EN20 X20 CATH2 VSTACK VHOLD output_slice
xs21 VDD rail_r17 IOUT IB_CN GRP_EN21 X21 CATH2 VSTACK VHOLD output_slice
xs22 VDD rail_l22 IOUT IB_CN GRP_EN22 X22 CATH2 VSTACK VHOLD output_slice
xs23 VDD rail_r22 IOUT IB_CN GRP_EN23 X23 CATH2 VSTACK VHOLD output_slice

* Sink cathode 3, twelve slices
xs24 VDD rail_l2 IOUT IB_CN GRP_EN24 X24 CATH3 VSTACK VHOLD output_slice
xs25 VDD rail_r2 IOUT IB_CN GRP_EN25 X25 CATH3 VSTACK VHOLD output_slice
xs26 VDD rail_l5 IOUT IB_CN GRP_EN26 X26 CATH3 VSTACK VHOLD output_slice
xs27 VDD rail_r5 IOUT IB_CN GRP_EN27 X27 CATH3 VSTACK VHOLD output_slice
xs28 VDD rail_l10 IOUT IB_CN GRP_EN28 X28 CATH3 VSTACK VHOLD output_slice
xs29 VDD rail_r10 IOUT IB_CN GRP_EN29 X29 CATH3 VSTACK VHOLD output_slice
xs30 VDD rail_l13 IOUT IB_CN GRP_EN30 X30 CATH3 VSTACK VHOLD output_slice
xs31 VDD rail_r13 IOUT IB_CN GRP_EN31 X31 CATH3 VSTACK VHOLD output_slice
xs32 VDD rail_l18 IOUT IB_CN GRP_EN32 X32 CATH3 VSTACK VHOLD output_slice
xs33 VDD rail_r18 IOUT IB_CN GRP_EN33 X33 CATH3 VSTACK VHOLD output_slice
xs34 VDD rail_l21 IOUT IB_CN GRP_EN34 X34 CATH3 VSTACK VHOLD output_slice
xs35 VDD rail_r21 IOUT IB_CN GRP_EN35 X35 CATH3 VSTACK VHOLD output_slice

* Sink cathode 4, twelve slices
xs36 VDD rail_l3 IOUT IB_CN GRP_EN36 X36 CATH4 VSTACK VHOLD output_slice
xs37 VDD rail_r3 IOUT IB_CN GRP_EN37 X37 CATH4 VSTACK VHOLD output_slice
xs38 VDD rail_l4 IOUT IB_CN GRP_EN38 X38 CATH4 VSTACK VHOLD output_slice
xs39 VDD rail_r4 IOUT IB_CN GRP_EN39 X39 CATH4 VSTACK VHOLD output_slice
xs40 VDD rail_l11 IOUT IB_CN GRP_EN40 X40 CATH4 VSTACK VHOLD output_slice
xs41 VDD rail_r11 IOUT IB_CN GRP_EN41 X41 CATH4 VSTACK VHOLD output_slice
xs42 VDD rail_l12 IOUT IB_CN GRP_EN42 X42 CATH4 VSTACK VHOLD output_slice
xs43 VDD rail_r12 IOUT IB_CN GRP_EN43 X43 CATH4 VSTACK VHOLD output_slice
xs44 VDD rail_l19 IOUT IB_CN GRP_EN44 X44 CATH4 VSTACK VHOLD output_slice
xs45 VDD rail_r19 IOUT IB_CN GRP_EN45 X45 CATH4 VSTACK VHOLD output_slice
xs46 VDD rail_l20 IOUT IB_CN GRP_EN46 X46 CATH4 VSTACK VHOLD output_slice
xs47 VDD rail_r20 IOUT IB_CN GRP_EN47 X47 CATH4 VSTACK VHOLD output_slice

* Divert group 1 into VCAL during calibration
xc0 VDD VSS IB_CN CAL X0 VCAL VSTACK cal_cascode
xc1 VDD VSS IB_CN CAL X1 VCAL VSTACK cal_cascode
xc2 VDD VSS IB_CN CAL X2 VCAL VSTACK cal_cascode
xc3 VDD VSS IB_CN CAL X3 VCAL VSTACK cal_cascode
xc4 VDD VSS IB_CN CAL X4 VCAL VSTACK cal_cascode
xc5 VDD VSS IB_CN CAL X5 VCAL VSTACK cal_cascode
xc6 VDD VSS IB_CN CAL X6 VCAL VSTACK cal_cascode
xc7 VDD VSS IB_CN CAL X7 VCAL VSTACK cal_cascode
xc8 VDD VSS IB_CN CAL X8 VCAL VSTACK cal_cascode
xc9 VDD VSS IB_CN CAL X9 VCAL VSTACK cal_cascode
xc10 VDD VSS IB_CN CAL X10 VCAL VSTACK cal_cascode
xc11 VDD VSS IB_CN CAL X11 VCAL VSTACK cal_cascode
.ends output_stage
