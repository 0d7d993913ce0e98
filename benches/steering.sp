hostim steering split I0/2 and I0/2
.include spice/dac_array.spice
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

* Channel at full scale, six slices on each of cathodes 1 and 2
xchan vdd 0 vddh iref vddh cath1 cath2 cath3 cath4
+ hi hi hi hi hi hi hi hi hi hi hi hi
+ hi hi hi hi
+ hi hi hi hi hi hi hi hi hi hi hi hi
+ hi hi hi
+ 0 0 0 0 hi 0 0 cmp
+ hi hi hi hi hi hi 0 0 0 0 0 0
+ hi hi hi hi hi hi 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 hostim_channel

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
.endc
.end
