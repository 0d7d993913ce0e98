hostim three-step discharge after a full-scale pulse, output stage and discharge legs
.include spice/output_stage.spice
.include spice/discharge.spice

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

* Bias the array and the mirror at TRIM 16, comparator off
xbias vdd 0 iref 0 0 0 0 hi 0 vbp vbpc ib_cn ib_cmp vref bias_gen
* Load VBP and VBPC with the unit array's gates (notes/output.md, "Unit array at the
* mirror input")
cgate_vbp vbp vdd 14.1p
cgate_vbpc vbpc vdd 0.81p
* Load the bias generator with the calibration load and the disabled comparator
xload vdd vcal vref 0 cal_load
xcmp vdd 0 vcal vref 0 ib_cmp cmp comparator
cwire_vcal vcal 0 0.1p
cwire_vref vref 0 0.1p

* Feed IOUT as the unit array at full scale while the lines are released, with the
* extracted array's own output resistance and capacitance
iarray vdd iout pwl(0.000u 0 21.000u 0 21.001u 159.375u 1021.000u 159.375u 1021.001u 0)
rarray vdd iout 241meg
carray iout vdd 1.08p
cwire_iout iout 0 0.2p

* Output stage with group 1 on cathode 1, and the legs
xout vdd 0 vddh iout ib_cn 0
+ rel rel rel rel rel rel rel rel rel rel rel rel
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ vcal cath1 cath2 cath3 cath4 output_stage
xdis vdd 0 vddh vddh dis0 dis1 dis2 cath1 cath2 cath3 cath4 discharge
cwire_cath1 cath1 0 0.3p
cwire_cath2 cath2 0 0.3p
cwire_cath3 cath3 0 0.3p
cwire_cath4 cath4 0 0.3p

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
rusage all
.endc
.end
