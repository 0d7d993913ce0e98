hostim idle power at code zero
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

* Enabled and calibrated at TRIM 16, code zero, between pulses with the legs closed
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

* Bypass devices whose terminals have not moved
* Checked on this transient against a run without it, figures equal to the fifth digit.
* DC sweeps keep it off: with bypass, single codes of dac_ramp and trim_step converged
* to false operating points.
.option bypass=1

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vddh) i(vdd) i(vddh)
* Let the step grow to 500 ns, because nothing moves at code zero
tran 10n 20u 0 500n
let pvdd = -v(vdd) * i(vdd)
let pvddh = -v(vddh) * i(vddh)
wrdata idle.txt pvdd pvddh
rusage all
.endc
.end
