hostim mirror gain for the model
* The model bench adds the corner's header, the cell netlists and the
* parameter iin, the full-scale current that the unit row measured.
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

* Full-scale current into the mirror input
iin vdd iout {iin}
cwire_iout iout 0 0.2p

* Group 1 enabled through 1 kOhm
vgroup group_src 0 {vdd}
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
vprobe vddh load1 0
rload1 load1 cath1 1.7k
rcath2 cath2 vddh 10k
rcath3 cath3 vddh 10k
rcath4 cath4 vddh 10k

.control
set wr_singlescale
set wr_vecnames
op
let iin = @iin[current]
let icath = i(vprobe)
wrdata gain.txt iin icath
.endc
.end
