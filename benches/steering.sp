hostim steering split I0/2 and I0/2, bias generator and output stage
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

* Output stage, six slices on each of cathodes 1 and 2
xout vdd 0 vddh iout ib_cn 0
+ hi hi hi hi hi hi 0 0 0 0 0 0
+ hi hi hi hi hi hi 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ vcal cath1 cath2 cath3 cath4 output_stage

* Hold cathodes 1 and 2 at 0.85 V
vcath1 cath1 0 0.85
vcath2 cath2 0 0.85
vcath3 cath3 0 2
vcath4 cath4 0 2

.control
set wr_singlescale
set wr_vecnames
op
let isink1 = -i(vcath1)
let isink2 = -i(vcath2)
wrdata steer.txt isink1 isink2
rusage all
.endc
.end
