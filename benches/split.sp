hostim every valid SPLIT at full scale, bias generator and output stage
.include spice/output_stage.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vhi hi 0 {vdd}
* Reference current with a real source impedance
iiref 0 iref 10u
riref iref 0 1g
ciref iref 0 1p

* Bias the array and the mirror at TRIM 16, comparator off
xbias vdd 0 iref 0 0 0 0 hi 0 vbp vbpc ib_cn ib_cmp vref bias_gen
* Load VBP and VBPC with the unit array's gates, the largest of the three corners on the
* extracted array (notes/output.md, "Unit array at the mirror input")
cgate_vbp vbp vdd 14.1p
cgate_vbpc vbpc vdd 0.81p
* Load the bias generator with the calibration load and the disabled comparator
xload vdd vcal vref 0 cal_load
xcmp vdd 0 vcal vref 0 ib_cmp cmp comparator
cwire_vcal vcal 0 0.1p
cwire_vref vref 0 0.1p

* Feed IOUT as the unit array at full scale, 255 units of 0.625 uA. The trim sets this
* current (1.275 mA over the mirror's gain of 8) at every corner, whatever TRIM 16 gives.
* R and C are the extracted array's own at IOUT, the lowest R and the largest C of the
* three corners (same section). R adds 4 nA (0.003%) at V(IOUT) = 0.75 V.
iarray vdd iout 159.375u
rarray vdd iout 241meg
carray iout vdd 1.08p
* Add the channel's wire estimate on IOUT
cwire_iout iout 0 0.2p

* Step through the 51 valid SPLIT words, one a point. Each field is the share of its
* cathode (0, I0/4, I0/3, I0/2, 2I0/3, 3I0/4, I0 as codes 0 to 6), and the fields add up to
* I0. Below, each point with the field codes of cathodes 1 to 4. Points 0 to 3 put I0 on one
* cathode, the one-cathode full scale that the others are judged against.
*  0 6000    1 0600    2 0060    3 0006    4 3300    5 3030
*  6 3003    7 0330    8 0303    9 0033   10 5100   11 5010
* 12 5001   13 1500   14 1050   15 1005   16 0510   17 0501
* 18 0150   19 0105   20 0051   21 0015   22 4200   23 4020
* 24 4002   25 2400   26 2040   27 2004   28 0420   29 0402
* 30 0240   31 0204   32 0042   33 0024   34 2220   35 2202
* 36 2022   37 0222   38 3110   39 3101   40 3011   41 1310
* 42 1301   43 1130   44 1103   45 1031   46 1013   47 0311
* 48 0131   49 0113   50 1111
vsel sel 0 0
* Count the slices that the controller enables on each cathode (field_devices in
* rtl/hostim_ctrl.sv, 0, 3, 4, 6, 8, 9 and 12 for codes 0 to 6)
bcount1 count1 0 v = pwl(v(sel),
+ 0,12, 1,0, 2,0, 3,0, 4,6, 5,6, 6,6, 7,0, 8,0, 9,0, 10,9, 11,9, 12,9,
+ 13,3, 14,3, 15,3, 16,0, 17,0, 18,0, 19,0, 20,0, 21,0, 22,8, 23,8, 24,8, 25,4,
+ 26,4, 27,4, 28,0, 29,0, 30,0, 31,0, 32,0, 33,0, 34,4, 35,4, 36,4, 37,0, 38,6,
+ 39,6, 40,6, 41,3, 42,3, 43,3, 44,3, 45,3, 46,3, 47,0, 48,0, 49,0, 50,3)
bcount2 count2 0 v = pwl(v(sel),
+ 0,0, 1,12, 2,0, 3,0, 4,6, 5,0, 6,0, 7,6, 8,6, 9,0, 10,3, 11,0, 12,0,
+ 13,9, 14,0, 15,0, 16,9, 17,9, 18,3, 19,3, 20,0, 21,0, 22,4, 23,0, 24,0, 25,8,
+ 26,0, 27,0, 28,8, 29,8, 30,4, 31,4, 32,0, 33,0, 34,4, 35,4, 36,0, 37,4, 38,3,
+ 39,3, 40,0, 41,6, 42,6, 43,3, 44,3, 45,0, 46,0, 47,6, 48,3, 49,3, 50,3)
bcount3 count3 0 v = pwl(v(sel),
+ 0,0, 1,0, 2,12, 3,0, 4,0, 5,6, 6,0, 7,6, 8,0, 9,6, 10,0, 11,3, 12,0,
+ 13,0, 14,9, 15,0, 16,3, 17,0, 18,9, 19,0, 20,9, 21,3, 22,0, 23,4, 24,0, 25,0,
+ 26,8, 27,0, 28,4, 29,0, 30,8, 31,0, 32,8, 33,4, 34,4, 35,0, 36,4, 37,4, 38,3,
+ 39,0, 40,3, 41,3, 42,0, 43,6, 44,0, 45,6, 46,3, 47,3, 48,6, 49,3, 50,3)
bcount4 count4 0 v = pwl(v(sel),
+ 0,0, 1,0, 2,0, 3,12, 4,0, 5,0, 6,6, 7,0, 8,6, 9,6, 10,0, 11,0, 12,3,
+ 13,0, 14,0, 15,9, 16,0, 17,3, 18,0, 19,9, 20,3, 21,9, 22,0, 23,0, 24,4, 25,0,
+ 26,0, 27,8, 28,0, 29,4, 30,0, 31,8, 32,4, 33,8, 34,0, 35,4, 36,4, 37,4, 38,0,
+ 39,3, 40,3, 41,0, 42,3, 43,0, 44,6, 45,3, 46,6, 47,3, 48,3, 49,6, 50,3)
* Raise GRP_EN[12g + n] when cathode g+1 has more than n slices, as group_lines does.
* The tests compare against half-integers, because B-sources misjudge >= on whole values.
bgrp0 grp0 0 v = v(count1) > 0.5 ? {vdd} : 0
bgrp1 grp1 0 v = v(count1) > 1.5 ? {vdd} : 0
bgrp2 grp2 0 v = v(count1) > 2.5 ? {vdd} : 0
bgrp3 grp3 0 v = v(count1) > 3.5 ? {vdd} : 0
bgrp4 grp4 0 v = v(count1) > 4.5 ? {vdd} : 0
bgrp5 grp5 0 v = v(count1) > 5.5 ? {vdd} : 0
bgrp6 grp6 0 v = v(count1) > 6.5 ? {vdd} : 0
bgrp7 grp7 0 v = v(count1) > 7.5 ? {vdd} : 0
bgrp8 grp8 0 v = v(count1) > 8.5 ? {vdd} : 0
bgrp9 grp9 0 v = v(count1) > 9.5 ? {vdd} : 0
bgrp10 grp10 0 v = v(count1) > 10.5 ? {vdd} : 0
bgrp11 grp11 0 v = v(count1) > 11.5 ? {vdd} : 0
bgrp12 grp12 0 v = v(count2) > 0.5 ? {vdd} : 0
bgrp13 grp13 0 v = v(count2) > 1.5 ? {vdd} : 0
bgrp14 grp14 0 v = v(count2) > 2.5 ? {vdd} : 0
bgrp15 grp15 0 v = v(count2) > 3.5 ? {vdd} : 0
bgrp16 grp16 0 v = v(count2) > 4.5 ? {vdd} : 0
bgrp17 grp17 0 v = v(count2) > 5.5 ? {vdd} : 0
bgrp18 grp18 0 v = v(count2) > 6.5 ? {vdd} : 0
bgrp19 grp19 0 v = v(count2) > 7.5 ? {vdd} : 0
bgrp20 grp20 0 v = v(count2) > 8.5 ? {vdd} : 0
bgrp21 grp21 0 v = v(count2) > 9.5 ? {vdd} : 0
bgrp22 grp22 0 v = v(count2) > 10.5 ? {vdd} : 0
bgrp23 grp23 0 v = v(count2) > 11.5 ? {vdd} : 0
bgrp24 grp24 0 v = v(count3) > 0.5 ? {vdd} : 0
bgrp25 grp25 0 v = v(count3) > 1.5 ? {vdd} : 0
bgrp26 grp26 0 v = v(count3) > 2.5 ? {vdd} : 0
bgrp27 grp27 0 v = v(count3) > 3.5 ? {vdd} : 0
bgrp28 grp28 0 v = v(count3) > 4.5 ? {vdd} : 0
bgrp29 grp29 0 v = v(count3) > 5.5 ? {vdd} : 0
bgrp30 grp30 0 v = v(count3) > 6.5 ? {vdd} : 0
bgrp31 grp31 0 v = v(count3) > 7.5 ? {vdd} : 0
bgrp32 grp32 0 v = v(count3) > 8.5 ? {vdd} : 0
bgrp33 grp33 0 v = v(count3) > 9.5 ? {vdd} : 0
bgrp34 grp34 0 v = v(count3) > 10.5 ? {vdd} : 0
bgrp35 grp35 0 v = v(count3) > 11.5 ? {vdd} : 0
bgrp36 grp36 0 v = v(count4) > 0.5 ? {vdd} : 0
bgrp37 grp37 0 v = v(count4) > 1.5 ? {vdd} : 0
bgrp38 grp38 0 v = v(count4) > 2.5 ? {vdd} : 0
bgrp39 grp39 0 v = v(count4) > 3.5 ? {vdd} : 0
bgrp40 grp40 0 v = v(count4) > 4.5 ? {vdd} : 0
bgrp41 grp41 0 v = v(count4) > 5.5 ? {vdd} : 0
bgrp42 grp42 0 v = v(count4) > 6.5 ? {vdd} : 0
bgrp43 grp43 0 v = v(count4) > 7.5 ? {vdd} : 0
bgrp44 grp44 0 v = v(count4) > 8.5 ? {vdd} : 0
bgrp45 grp45 0 v = v(count4) > 9.5 ? {vdd} : 0
bgrp46 grp46 0 v = v(count4) > 10.5 ? {vdd} : 0
bgrp47 grp47 0 v = v(count4) > 11.5 ? {vdd} : 0

* Steer the mirror into the selected split
xout vdd 0 vddh iout ib_cn 0
+ grp0 grp1 grp2 grp3 grp4 grp5 grp6 grp7 grp8 grp9 grp10 grp11
+ grp12 grp13 grp14 grp15 grp16 grp17 grp18 grp19 grp20 grp21 grp22 grp23
+ grp24 grp25 grp26 grp27 grp28 grp29 grp30 grp31 grp32 grp33 grp34 grp35
+ grp36 grp37 grp38 grp39 grp40 grp41 grp42 grp43 grp44 grp45 grp46 grp47
+ vcal cath1 cath2 cath3 cath4 output_stage

* Load each cathode with its own electrode at the start of a pulse, 1.7 kOhm to VDDH with
* the capacitor still discharged. An inactive cathode has every slice off and its legs open,
* so it sits on its electrode at VDDH.
vprobe1 vddh el1 0
rel1 el1 cath1 1.7k
vprobe2 vddh el2 0
rel2 el2 cath2 1.7k
vprobe3 vddh el3 0
rel3 el3 cath3 1.7k
vprobe4 vddh el4 0
rel4 el4 cath4 1.7k

.control
set wr_singlescale
set wr_vecnames
dc vsel 0 50 1
let isink1 = i(vprobe1)
let isink2 = i(vprobe2)
let isink3 = i(vprobe3)
let isink4 = i(vprobe4)
let slices1 = v(count1)
let slices2 = v(count2)
let slices3 = v(count3)
let slices4 = v(count4)
wrdata split.txt slices1 slices2 slices3 slices4 isink1 isink2 isink3 isink4
rusage all
.endc
.end
