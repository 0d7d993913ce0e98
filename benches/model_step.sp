hostim turn-on from idle for the model
* The model bench adds the corner's header, the cell netlists, the parameter iin
* (the code's current from the unit row) and the run's length stop.
.include spice/output_stage.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vhi hi 0 {vdd}
* Reference current with a real source impedance
iiref 0 iref 10u
riref iref 0 1g
ciref iref 0 1p

* Bias at TRIM 16 for the cascode gates
xbias vdd 0 iref 0 0 0 0 hi 0 vbp vbpc ib_cn ib_cmp vref bias_gen

* Step the code's current from idle as the units leave the dump
* The array holds about 1.05 pF on IOUT (notes/output.md, "Unit array at the mirror
* input"). Its output resistance is left out: the units that conduct are off at idle,
* so the gate line starts from the operating point with no input.
iin vdd iout pwl(0 0 0.2u 0 0.201u {iin})
carray iout vdd 1.08p
cwire_iout iout 0 0.2p

* Group 1 enabled with the step, 1 ns edge through 1 kOhm
vgroup group_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
rgroup group_src group 1k
xout vdd 0 vddh iout ib_cn 0
+ group group group group group group group group group group group group
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ vcal cath1 cath2 cath3 cath4 output_stage

* Calibration load and comparator, off
xload vdd vcal vref 0 cal_load
xcmp vdd 0 vcal vref 0 ib_cmp cmp comparator

* Cathode 1 into 1.7 kOhm to VDDH, as at the start of a pulse
* The 2 uF electrode capacitor moves by under 1.3 mV a microsecond at full scale, so it is left out.
vprobe vddh load1 0
rload1 load1 cath1 1.7k
rcath2 cath2 vddh 10k
rcath3 cath3 vddh 10k
rcath4 cath4 vddh 10k

.tran 1n {stop} 0 {stop / 4000}

.control
set wr_singlescale
set wr_vecnames
save i(vprobe) v(group) v(vdd)
run
let isink = i(vprobe)
let release = v(group)
let vdd = v(vdd)
wrdata step.txt isink release vdd
.endc
.end
