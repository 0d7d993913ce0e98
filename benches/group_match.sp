hostim full scale on each cathode group, bias generator and output stage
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

* Select one cathode group at a time
vsel sel 0 0
bgrp0 grp0 0 v = (v(sel) > -0.5 && v(sel) < 0.5) ? {vdd} : 0
bgrp1 grp1 0 v = (v(sel) > -0.5 && v(sel) < 0.5) ? {vdd} : 0
bgrp2 grp2 0 v = (v(sel) > -0.5 && v(sel) < 0.5) ? {vdd} : 0
bgrp3 grp3 0 v = (v(sel) > -0.5 && v(sel) < 0.5) ? {vdd} : 0
bgrp4 grp4 0 v = (v(sel) > -0.5 && v(sel) < 0.5) ? {vdd} : 0
bgrp5 grp5 0 v = (v(sel) > -0.5 && v(sel) < 0.5) ? {vdd} : 0
bgrp6 grp6 0 v = (v(sel) > -0.5 && v(sel) < 0.5) ? {vdd} : 0
bgrp7 grp7 0 v = (v(sel) > -0.5 && v(sel) < 0.5) ? {vdd} : 0
bgrp8 grp8 0 v = (v(sel) > -0.5 && v(sel) < 0.5) ? {vdd} : 0
bgrp9 grp9 0 v = (v(sel) > -0.5 && v(sel) < 0.5) ? {vdd} : 0
bgrp10 grp10 0 v = (v(sel) > -0.5 && v(sel) < 0.5) ? {vdd} : 0
bgrp11 grp11 0 v = (v(sel) > -0.5 && v(sel) < 0.5) ? {vdd} : 0
bgrp12 grp12 0 v = (v(sel) > 0.5 && v(sel) < 1.5) ? {vdd} : 0
bgrp13 grp13 0 v = (v(sel) > 0.5 && v(sel) < 1.5) ? {vdd} : 0
bgrp14 grp14 0 v = (v(sel) > 0.5 && v(sel) < 1.5) ? {vdd} : 0
bgrp15 grp15 0 v = (v(sel) > 0.5 && v(sel) < 1.5) ? {vdd} : 0
bgrp16 grp16 0 v = (v(sel) > 0.5 && v(sel) < 1.5) ? {vdd} : 0
bgrp17 grp17 0 v = (v(sel) > 0.5 && v(sel) < 1.5) ? {vdd} : 0
bgrp18 grp18 0 v = (v(sel) > 0.5 && v(sel) < 1.5) ? {vdd} : 0
bgrp19 grp19 0 v = (v(sel) > 0.5 && v(sel) < 1.5) ? {vdd} : 0
bgrp20 grp20 0 v = (v(sel) > 0.5 && v(sel) < 1.5) ? {vdd} : 0
bgrp21 grp21 0 v = (v(sel) > 0.5 && v(sel) < 1.5) ? {vdd} : 0
bgrp22 grp22 0 v = (v(sel) > 0.5 && v(sel) < 1.5) ? {vdd} : 0
bgrp23 grp23 0 v = (v(sel) > 0.5 && v(sel) < 1.5) ? {vdd} : 0
bgrp24 grp24 0 v = (v(sel) > 1.5 && v(sel) < 2.5) ? {vdd} : 0
bgrp25 grp25 0 v = (v(sel) > 1.5 && v(sel) < 2.5) ? {vdd} : 0
bgrp26 grp26 0 v = (v(sel) > 1.5 && v(sel) < 2.5) ? {vdd} : 0
bgrp27 grp27 0 v = (v(sel) > 1.5 && v(sel) < 2.5) ? {vdd} : 0
bgrp28 grp28 0 v = (v(sel) > 1.5 && v(sel) < 2.5) ? {vdd} : 0
bgrp29 grp29 0 v = (v(sel) > 1.5 && v(sel) < 2.5) ? {vdd} : 0
bgrp30 grp30 0 v = (v(sel) > 1.5 && v(sel) < 2.5) ? {vdd} : 0
bgrp31 grp31 0 v = (v(sel) > 1.5 && v(sel) < 2.5) ? {vdd} : 0
bgrp32 grp32 0 v = (v(sel) > 1.5 && v(sel) < 2.5) ? {vdd} : 0
bgrp33 grp33 0 v = (v(sel) > 1.5 && v(sel) < 2.5) ? {vdd} : 0
bgrp34 grp34 0 v = (v(sel) > 1.5 && v(sel) < 2.5) ? {vdd} : 0
bgrp35 grp35 0 v = (v(sel) > 1.5 && v(sel) < 2.5) ? {vdd} : 0
bgrp36 grp36 0 v = (v(sel) > 2.5 && v(sel) < 3.5) ? {vdd} : 0
bgrp37 grp37 0 v = (v(sel) > 2.5 && v(sel) < 3.5) ? {vdd} : 0
bgrp38 grp38 0 v = (v(sel) > 2.5 && v(sel) < 3.5) ? {vdd} : 0
bgrp39 grp39 0 v = (v(sel) > 2.5 && v(sel) < 3.5) ? {vdd} : 0
bgrp40 grp40 0 v = (v(sel) > 2.5 && v(sel) < 3.5) ? {vdd} : 0
bgrp41 grp41 0 v = (v(sel) > 2.5 && v(sel) < 3.5) ? {vdd} : 0
bgrp42 grp42 0 v = (v(sel) > 2.5 && v(sel) < 3.5) ? {vdd} : 0
bgrp43 grp43 0 v = (v(sel) > 2.5 && v(sel) < 3.5) ? {vdd} : 0
bgrp44 grp44 0 v = (v(sel) > 2.5 && v(sel) < 3.5) ? {vdd} : 0
bgrp45 grp45 0 v = (v(sel) > 2.5 && v(sel) < 3.5) ? {vdd} : 0
bgrp46 grp46 0 v = (v(sel) > 2.5 && v(sel) < 3.5) ? {vdd} : 0
bgrp47 grp47 0 v = (v(sel) > 2.5 && v(sel) < 3.5) ? {vdd} : 0

* Output stage, one group at a time
xout vdd 0 vddh iout ib_cn 0
+ grp0 grp1 grp2 grp3 grp4 grp5 grp6 grp7 grp8 grp9 grp10 grp11
+ grp12 grp13 grp14 grp15 grp16 grp17 grp18 grp19 grp20 grp21 grp22 grp23
+ grp24 grp25 grp26 grp27 grp28 grp29 grp30 grp31 grp32 grp33 grp34 grp35
+ grp36 grp37 grp38 grp39 grp40 grp41 grp42 grp43 grp44 grp45 grp46 grp47
+ vcal cath1 cath2 cath3 cath4 output_stage

* Hold every cathode at 2 V
vcath1 cath1 0 2
vcath2 cath2 0 2
vcath3 cath3 0 2
vcath4 cath4 0 2

.control
set wr_singlescale
set wr_vecnames
dc vsel 0 3 1
let isink1 = -i(vcath1)
let isink2 = -i(vcath2)
let isink3 = -i(vcath3)
let isink4 = -i(vcath4)
wrdata groups.txt isink1 isink2 isink3 isink4
rusage all
.endc
.end
