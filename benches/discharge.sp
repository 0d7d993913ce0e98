hostim three-step discharge after a full-scale pulse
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

* Drive the lines in the controller's order, 1 ns edges through 1 kOhm
vrelease rel_src 0 pwl(0.000u 0 21.000u 0 21.001u {vdd} 1021.000u {vdd} 1021.001u 0)
rrelease rel_src rel 1k
vdis0 dis0_src 0 pwl(0.000u {vdd} 20.000u {vdd} 20.001u 0 1022.000u 0 1022.001u {vdd})
rdis0 dis0_src dis0 1k
vdis1 dis1_src 0 pwl(0.000u {vdd} 20.000u {vdd} 20.001u 0 6522.000u 0 6522.001u {vdd})
rdis1 dis1_src dis1 1k
vdis2 dis2_src 0 pwl(0.000u {vdd} 20.000u {vdd} 20.001u 0 10522.000u 0 10522.001u {vdd})
rdis2 dis2_src dis2 1k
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
+ dis0 dis1 dis2 hostim_channel

* Electrode on cathode 1, the others open to the anode
vprobe vddh el_top 0
rel el_top el_mid 1.7k
cel el_mid cath1 2u
rcath2 cath2 vddh 10k
rcath3 cath3 vddh 10k
rcath4 cath4 vddh 10k

* Leg 1 alone from a charged electrode, as after a reset
vreset reset_src 0 pwl(0 0 10u 0 10.001u {vdd})
rreset reset_src reset 1k
xreset vdd 0 vddh vddh reset 0 0 rcath vddh vddh vddh discharge
vprobe_reset vddh rel_top 0
relr rel_top rel_mid 1.7k
celr rel_mid rcath 2u
.ic v(rel_mid)={vddh} v(rcath)={vddh-0.65}

.control
set wr_singlescale
set wr_vecnames
save i(vprobe) i(vprobe_reset) v(el_mid) v(cath1) v(rel) v(dis0) v(dis1) v(dis2) v(vdd)
tran 1u 21.1m 0 20u
let ielectrode = i(vprobe)
let vcap = v(el_mid) - v(cath1)
let release = v(rel)
let dis0 = v(dis0)
let dis1 = v(dis1)
let dis2 = v(dis2)
let vdd = v(vdd)
wrdata discharge.txt ielectrode vcap release dis0 dis1 dis2 vdd
let ireset = i(vprobe_reset)
wrdata reset.txt ireset
.endc
.end
