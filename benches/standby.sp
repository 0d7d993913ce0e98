hostim standby current with EN low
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

* EN low 9.5 ms after the last pulse: RT, CT, CAL, CMP_EN and GRP_EN low, all three legs
* closed, and TRIM kept from the last search (16 here)
xchan vdd 0 vddh iref vddh cath1 cath2 cath3 cath4
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0
+ 0 0 0 0 hi 0 0 cmp
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ hi hi hi hostim_channel

* Electrode on cathode 1
rel vddh el_mid 1.7k
cel el_mid cath1 2u
rcath2 cath2 vddh 10k
rcath3 cath3 vddh 10k
rcath4 cath4 vddh 10k

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) i(vhi) i(vddh)

* Hold IREF on
tran 10n 20u 0 500n
let ivdd = -i(vdd) - i(vhi)
let ivddh = -i(vddh)
wrdata standby.txt ivdd ivddh

* Take IREF away, as the host may in standby
alter iiref dc = 0
tran 10n 20u 0 500n
let ivdd = -i(vdd) - i(vhi)
let ivddh = -i(vddh)
wrdata standby_no_iref.txt ivdd ivddh
rusage all
.endc
.end
