hostim full-scale edge from idle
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

* Open the legs one clock before the release, as the controller does
vlegs legs_src 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
rlegs legs_src legs 1k

* Release RT, CT and GRP_EN together at 1.2 us, 1 ns edges through 1 kOhm
* The controller loads the lines between pulses, at least three clocks before the
* groups when CODE changes with STIM, so a release of both at once is the harder case.
vrelease rel_src 0 pwl(0 0 1.2u 0 1.201u {vdd})
rrelease rel_src rel 1k
xchan vdd 0 vddh iref vddh cath1 cath2 cath3 cath4
+ rel rel rel rel rel rel rel rel rel rel rel rel
+ rel rel rel rel
+ rel rel rel rel rel rel rel rel rel rel rel rel
+ rel rel rel
+ 0 0 0 0 hi 0 0 cmp
+ rel rel rel rel rel rel rel rel rel rel rel rel
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ legs legs legs hostim_channel

* Electrode on cathode 1, 1.7 kOhm and 2 uF from the anode
vprobe vddh el_top 0
rel el_top el_mid 1.7k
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
* Probe the common node by its extracted name, x_r0_c0_common in the drawn array
save i(vprobe) v(rel) v(vdd) v(xchan.vbp) v(xchan.vbpc) v(xchan.xdac.x_r0_c0_common)
* Cap the step at 20 ns, and let truncation error set it at the edge
tran 5n 4.2u 0 20n
let isink = i(vprobe)
let release = v(rel)
let vdd = v(vdd)
let vbp = v(xchan.vbp)
let vbpc = v(xchan.vbpc)
let vcommon = v(xchan.xdac.x_r0_c0_common)
wrdata edge.txt isink release vdd vbp vbpc vcommon
rusage all
.endc
.end
