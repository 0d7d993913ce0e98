hostim calibration trip point
.include spice/output_stage.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vhi hi 0 {vdd}
* Reference current with a real source impedance
iiref 0 iref 10u
riref iref 0 1g
ciref iref 0 1p

* Bias at TRIM 16 with the comparator enabled
xbias vdd 0 iref 0 0 0 0 hi hi vbp vbpc ib_cn ib_cmp vref bias_gen

* Output stage in calibration, every group off
* The ramped current enters IOUT where the array hands over its cascoded current,
* and the figure is read on the CAL line, so it does not rest on the ramp. A DC
* sweep of this deck needs gmin stepping at every point (about 3 minutes a run).
* The ramp spans -3.2% to +3.6% of the nominal trip at a mirror gain of 8, so a
* sample whose gain is 1.3% low still trips. At 0.44 uA/us on CAL it reads each of
* 30 tt samples 0.007% higher than a ramp of half the slope.
isweep vdd iout pwl(0 155u 200u 166u)
cwire_iout iout 0 0.2p
xout vdd 0 vddh iout ib_cn hi
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ cal_out cath1 cath2 cath3 cath4 output_stage
rcath1 vddh cath1 1.7k
rcath2 vddh cath2 1.7k
rcath3 vddh cath3 1.7k
rcath4 vddh cath4 1.7k

* Calibration load and comparator, CAL current through a probe
vprobe vcal cal_out 0
xload vdd vcal vref 0 cal_load
xcmp vdd 0 vcal vref hi ib_cmp cmp comparator

.control
set wr_singlescale
set wr_vecnames
save v(cmp) v(vdd) i(vprobe)
tran 0.2u 200u
let cmp = v(cmp)
let vdd = v(vdd)
let ical = i(vprobe)
wrdata trip.txt cmp vdd ical
.endc
.end
