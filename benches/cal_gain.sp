hostim calibration path against cathode 1
.include spice/dac_array.spice
.include spice/output_stage.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
* Reference current with a real source impedance
iiref 0 iref 10u
riref iref 0 1g
ciref iref 0 1p

* Calibrate at point 0, drive cathode 1 at point 1
vsel sel 0 0
bhi hi 0 v = v(sel) > 0.5 ? {vdd} : 0
bcal calsel 0 v = v(sel) > 0.5 ? 0 : {vdd}
vtrim hitrim 0 {vdd}
xbias vdd 0 iref 0 0 0 0 hitrim 0 vbp vbpc ib_cn ib_cmp irc bias_gen
xdac vdd 0 vbp vbpc
+ vfull vfull vfull vfull vfull vfull vfull vfull vfull vfull vfull vfull
+ vfull vfull vfull vfull
+ vfull vfull vfull vfull vfull vfull vfull vfull vfull vfull vfull vfull
+ vfull vfull vfull
+ iout 0 dac_array
vfull vfull 0 {vdd}
xout vdd 0 vddh iout ib_cn calsel
+ hi hi hi hi hi hi hi hi hi hi hi hi
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ vcal cath1 cath2 cath3 cath4 output_stage
cwire_iout iout 0 0.2p
rirc irc vdd 50k

* Calibration load through a probe
vprobe vdd vdd_cal 0
xload vdd_cal vcal vref 0 cal_load

* Cathode 1 into the electrode load, near VDDH - 2.17 V at full scale
rload1 vddh load1 1.7k
vcath1 load1 cath1 0
vcath2 cath2 0 2
vcath3 cath3 0 2
vcath4 cath4 0 2

.control
set wr_singlescale
set wr_vecnames
dc vsel 0 1 1
let ical = i(vprobe)
let icath = i(vcath1)
wrdata gain.txt ical icath
.endc
.end
