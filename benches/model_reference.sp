hostim full scale at TRIM 16 for the model
* The model bench adds the corner's header and the cell netlists, the drawn array among them.
.include spice/output_stage.spice
.include spice/discharge.spice
.include spice/hostim_channel.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vhi hi 0 {vdd}
* Reference current with a real source impedance
iiref 0 iref 10u
riref iref 0 1g
ciref iref 0 1p

* Hold the controller's lines as in a pulse: code 255, TRIM 16, group 1, legs open
xchan vdd 0 vddh iref vddh cath1 cath2 cath3 cath4
+ hi hi hi hi hi hi hi hi hi hi hi hi
+ hi hi hi hi
+ hi hi hi hi hi hi hi hi hi hi hi hi
+ hi hi hi
+ 0 0 0 0 hi 0 0 cmp
+ hi hi hi hi hi hi hi hi hi hi hi hi
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 hostim_channel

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
let icath = i(vprobe)
wrdata reference.txt icath
.endc
.end
