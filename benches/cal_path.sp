hostim calibration trip point
vdd vdd 0 {vdd}
ven en 0 {vdd}
* Reference current with a real source impedance
iiref 0 iref 10u
riref iref 0 1g
ciref iref 0 1p

* Bias with the comparator enabled, TRIM 16
xbias vdd 0 iref 0 0 0 0 en en vbp vbpc ib_cn ib_cmp vref bias_gen
rvbp vbp vdd 1meg
rcn ib_cn 0 100k

* Load, comparator and the swept full-scale current
xload vdd vcal vref 0 cal_load
xcmp vdd 0 vcal vref en ib_cmp cmp comparator
isweep vcal 0 dc 1.28m

.control
set wr_singlescale
set wr_vecnames
dc isweep 1.24m 1.32m 0.25u
let cmp = v(cmp)
let vdd = v(vdd)
wrdata trip.txt cmp vdd
.endc
.end
