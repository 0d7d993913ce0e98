hostim whole channel with the controller
.include spice/dac_array.spice
.include spice/output_stage.spice
.include spice/discharge.spice
.include spice/hostim_channel.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vhi hi 0 {vdd}

* Reference current, on before the reset releases, with a real source impedance
iiref 0 iref 10u
riref iref 0 1g
ciref iref 0 1p

* Host pins through 50 Ohm, 2 ns edges
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
vrst rst_n_src 0 pwl(0 0 2u 0 2.002u {vdd})
ven en_src 0 pwl(0 0 4u 0 4.002u {vdd})
vstim stim_src 0 pwl(0 0 36u 0 36.002u {vdd} 86u {vdd} 86.002u 0)
vcode0 code0_src 0 pwl(0.0000u {vdd} 46.0000u {vdd} 46.0020u 0 51.0000u 0 51.0020u {vdd} 56.0000u {vdd} 56.0020u 0 61.0000u 0 61.0020u {vdd} 71.0000u {vdd} 71.0020u 0 76.0000u 0 76.0020u {vdd})
vcode1 code1_src 0 pwl(0.0000u {vdd} 46.0000u {vdd} 46.0020u 0 51.0000u 0 51.0020u {vdd} 56.0000u {vdd} 56.0020u 0 61.0000u 0 61.0020u {vdd} 66.0000u {vdd} 66.0020u 0 76.0000u 0 76.0020u {vdd} 81.0000u {vdd} 81.0020u 0)
vcode2 code2_src 0 pwl(0.0000u {vdd} 46.0000u {vdd} 46.0020u 0 51.0000u 0 51.0020u {vdd} 56.0000u {vdd} 56.0020u 0 61.0000u 0 61.0020u {vdd} 66.0000u {vdd} 66.0020u 0 76.0000u 0 76.0020u {vdd} 81.0000u {vdd} 81.0020u 0)
vcode3 code3_src 0 pwl(0.0000u {vdd} 46.0000u {vdd} 46.0020u 0 51.0000u 0 51.0020u {vdd} 56.0000u {vdd} 56.0020u 0 61.0000u 0 61.0020u {vdd} 66.0000u {vdd} 66.0020u 0 76.0000u 0 76.0020u {vdd} 81.0000u {vdd} 81.0020u 0)
vcode4 code4_src 0 pwl(0.0000u {vdd} 51.0000u {vdd} 51.0020u 0 61.0000u 0 61.0020u {vdd} 76.0000u {vdd} 76.0020u 0)
vcode5 code5_src 0 pwl(0.0000u {vdd} 56.0000u {vdd} 56.0020u 0 61.0000u 0 61.0020u {vdd} 66.0000u {vdd} 66.0020u 0)
vcode6 code6_src 0 pwl(0.0000u {vdd} 56.0000u {vdd} 56.0020u 0 61.0000u 0 61.0020u {vdd} 66.0000u {vdd} 66.0020u 0)
vcode7 code7_src 0 pwl(0.0000u {vdd} 61.0000u {vdd} 61.0020u 0)
vsplit0 split0_src 0 0
vsplit1 split1_src 0 {vdd}
vsplit2 split2_src 0 {vdd}
vsplit3 split3_src 0 0
vsplit4 split4_src 0 0
vsplit5 split5_src 0 0
vsplit6 split6_src 0 0
vsplit7 split7_src 0 0
vsplit8 split8_src 0 0
vsplit9 split9_src 0 0
vsplit10 split10_src 0 0
vsplit11 split11_src 0 0
rclk clk_src clk 50
cclk clk 0 0.2p
rrst_n rst_n_src rst_n 50
crst_n rst_n 0 0.2p
ren en_src en 50
cen en 0 0.2p
rstim stim_src stim 50
cstim stim 0 0.2p
rcode0 code0_src code0 50
ccode0 code0 0 0.2p
rcode1 code1_src code1 50
ccode1 code1 0 0.2p
rcode2 code2_src code2 50
ccode2 code2 0 0.2p
rcode3 code3_src code3 50
ccode3 code3 0 0.2p
rcode4 code4_src code4 50
ccode4 code4 0 0.2p
rcode5 code5_src code5 50
ccode5 code5 0 0.2p
rcode6 code6_src code6 50
ccode6 code6 0 0.2p
rcode7 code7_src code7 50
ccode7 code7 0 0.2p
rsplit0 split0_src split0 50
csplit0 split0 0 0.2p
rsplit1 split1_src split1 50
csplit1 split1 0 0.2p
rsplit2 split2_src split2 50
csplit2 split2 0 0.2p
rsplit3 split3_src split3 50
csplit3 split3 0 0.2p
rsplit4 split4_src split4 50
csplit4 split4 0 0.2p
rsplit5 split5_src split5 50
csplit5 split5 0 0.2p
rsplit6 split6_src split6 50
csplit6 split6 0 0.2p
rsplit7 split7_src split7 50
csplit7 split7 0 0.2p
rsplit8 split8_src split8 50
csplit8 split8 0 0.2p
rsplit9 split9_src split9 50
csplit9 split9 0 0.2p
rsplit10 split10_src split10 50
csplit10 split10 0 0.2p
rsplit11 split11_src split11 50
csplit11 split11 0 0.2p

* Sample the pins and the comparator
.model pin_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
ahost [split11 split10 split9 split8 split7 split6 split5 split4 split3 split2 split1 split0 code7 code6 code5 code4 code3 code2 code1 code0 stim en rst_n clk]
+ [d_split11 d_split10 d_split9 d_split8 d_split7 d_split6 d_split5 d_split4 d_split3 d_split2 d_split1 d_split0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_stim d_en d_rst_n d_clk] pin_in
acmp [cmp] [d_cmp] pin_in

* Run the controller, node lists from the highest bit down
.model controller d_cosim simulation="$ROOT/build/rtl/hostim_ctrl_cosim.so"
actrl [d_cmp d_split11 d_split10 d_split9 d_split8 d_split7 d_split6 d_split5 d_split4 d_split3 d_split2 d_split1 d_split0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_stim d_en d_rst_n d_clk]
+ [d_err d_ready d_dis2 d_dis1 d_dis0 d_grp_en47 d_grp_en46 d_grp_en45 d_grp_en44 d_grp_en43 d_grp_en42 d_grp_en41 d_grp_en40 d_grp_en39 d_grp_en38 d_grp_en37
+ d_grp_en36 d_grp_en35 d_grp_en34 d_grp_en33 d_grp_en32 d_grp_en31 d_grp_en30 d_grp_en29 d_grp_en28 d_grp_en27 d_grp_en26 d_grp_en25 d_grp_en24 d_grp_en23 d_grp_en22 d_grp_en21
+ d_grp_en20 d_grp_en19 d_grp_en18 d_grp_en17 d_grp_en16 d_grp_en15 d_grp_en14 d_grp_en13 d_grp_en12 d_grp_en11 d_grp_en10 d_grp_en9 d_grp_en8 d_grp_en7 d_grp_en6 d_grp_en5
+ d_grp_en4 d_grp_en3 d_grp_en2 d_grp_en1 d_grp_en0 d_cmp_en d_cal d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_ct14 d_ct13 d_ct12 d_ct11
+ d_ct10 d_ct9 d_ct8 d_ct7 d_ct6 d_ct5 d_ct4 d_ct3 d_ct2 d_ct1 d_ct0 d_rt15 d_rt14 d_rt13 d_rt12 d_rt11
+ d_rt10 d_rt9 d_rt8 d_rt7 d_rt6 d_rt5 d_rt4 d_rt3 d_rt2 d_rt1 d_rt0]
+ null controller

* Drive the channel lines, 1 ns edges through 1 kOhm as from a logic cell
.model cell_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=1n t_fall=1n)
alines [d_dis2 d_dis1 d_dis0 d_grp_en47 d_grp_en46 d_grp_en45 d_grp_en44 d_grp_en43 d_grp_en42 d_grp_en41 d_grp_en40 d_grp_en39 d_grp_en38 d_grp_en37 d_grp_en36 d_grp_en35
+ d_grp_en34 d_grp_en33 d_grp_en32 d_grp_en31 d_grp_en30 d_grp_en29 d_grp_en28 d_grp_en27 d_grp_en26 d_grp_en25 d_grp_en24 d_grp_en23 d_grp_en22 d_grp_en21 d_grp_en20 d_grp_en19
+ d_grp_en18 d_grp_en17 d_grp_en16 d_grp_en15 d_grp_en14 d_grp_en13 d_grp_en12 d_grp_en11 d_grp_en10 d_grp_en9 d_grp_en8 d_grp_en7 d_grp_en6 d_grp_en5 d_grp_en4 d_grp_en3
+ d_grp_en2 d_grp_en1 d_grp_en0 d_cmp_en d_cal d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_ct14 d_ct13 d_ct12 d_ct11 d_ct10 d_ct9
+ d_ct8 d_ct7 d_ct6 d_ct5 d_ct4 d_ct3 d_ct2 d_ct1 d_ct0 d_rt15 d_rt14 d_rt13 d_rt12 d_rt11 d_rt10 d_rt9
+ d_rt8 d_rt7 d_rt6 d_rt5 d_rt4 d_rt3 d_rt2 d_rt1 d_rt0]
+ [dis2_drv dis1_drv dis0_drv grp_en47_drv grp_en46_drv grp_en45_drv grp_en44_drv grp_en43_drv grp_en42_drv grp_en41_drv grp_en40_drv grp_en39_drv grp_en38_drv grp_en37_drv grp_en36_drv grp_en35_drv
+ grp_en34_drv grp_en33_drv grp_en32_drv grp_en31_drv grp_en30_drv grp_en29_drv grp_en28_drv grp_en27_drv grp_en26_drv grp_en25_drv grp_en24_drv grp_en23_drv grp_en22_drv grp_en21_drv grp_en20_drv grp_en19_drv
+ grp_en18_drv grp_en17_drv grp_en16_drv grp_en15_drv grp_en14_drv grp_en13_drv grp_en12_drv grp_en11_drv grp_en10_drv grp_en9_drv grp_en8_drv grp_en7_drv grp_en6_drv grp_en5_drv grp_en4_drv grp_en3_drv
+ grp_en2_drv grp_en1_drv grp_en0_drv cmp_en_drv cal_drv trim4_drv trim3_drv trim2_drv trim1_drv trim0_drv ct14_drv ct13_drv ct12_drv ct11_drv ct10_drv ct9_drv
+ ct8_drv ct7_drv ct6_drv ct5_drv ct4_drv ct3_drv ct2_drv ct1_drv ct0_drv rt15_drv rt14_drv rt13_drv rt12_drv rt11_drv rt10_drv rt9_drv
+ rt8_drv rt7_drv rt6_drv rt5_drv rt4_drv rt3_drv rt2_drv rt1_drv rt0_drv] cell_out
rdis2 dis2_drv dis2 1k
rdis1 dis1_drv dis1 1k
rdis0 dis0_drv dis0 1k
rgrp_en47 grp_en47_drv grp_en47 1k
rgrp_en46 grp_en46_drv grp_en46 1k
rgrp_en45 grp_en45_drv grp_en45 1k
rgrp_en44 grp_en44_drv grp_en44 1k
rgrp_en43 grp_en43_drv grp_en43 1k
rgrp_en42 grp_en42_drv grp_en42 1k
rgrp_en41 grp_en41_drv grp_en41 1k
rgrp_en40 grp_en40_drv grp_en40 1k
rgrp_en39 grp_en39_drv grp_en39 1k
rgrp_en38 grp_en38_drv grp_en38 1k
rgrp_en37 grp_en37_drv grp_en37 1k
rgrp_en36 grp_en36_drv grp_en36 1k
rgrp_en35 grp_en35_drv grp_en35 1k
rgrp_en34 grp_en34_drv grp_en34 1k
rgrp_en33 grp_en33_drv grp_en33 1k
rgrp_en32 grp_en32_drv grp_en32 1k
rgrp_en31 grp_en31_drv grp_en31 1k
rgrp_en30 grp_en30_drv grp_en30 1k
rgrp_en29 grp_en29_drv grp_en29 1k
rgrp_en28 grp_en28_drv grp_en28 1k
rgrp_en27 grp_en27_drv grp_en27 1k
rgrp_en26 grp_en26_drv grp_en26 1k
rgrp_en25 grp_en25_drv grp_en25 1k
rgrp_en24 grp_en24_drv grp_en24 1k
rgrp_en23 grp_en23_drv grp_en23 1k
rgrp_en22 grp_en22_drv grp_en22 1k
rgrp_en21 grp_en21_drv grp_en21 1k
rgrp_en20 grp_en20_drv grp_en20 1k
rgrp_en19 grp_en19_drv grp_en19 1k
rgrp_en18 grp_en18_drv grp_en18 1k
rgrp_en17 grp_en17_drv grp_en17 1k
rgrp_en16 grp_en16_drv grp_en16 1k
rgrp_en15 grp_en15_drv grp_en15 1k
rgrp_en14 grp_en14_drv grp_en14 1k
rgrp_en13 grp_en13_drv grp_en13 1k
rgrp_en12 grp_en12_drv grp_en12 1k
rgrp_en11 grp_en11_drv grp_en11 1k
rgrp_en10 grp_en10_drv grp_en10 1k
rgrp_en9 grp_en9_drv grp_en9 1k
rgrp_en8 grp_en8_drv grp_en8 1k
rgrp_en7 grp_en7_drv grp_en7 1k
rgrp_en6 grp_en6_drv grp_en6 1k
rgrp_en5 grp_en5_drv grp_en5 1k
rgrp_en4 grp_en4_drv grp_en4 1k
rgrp_en3 grp_en3_drv grp_en3 1k
rgrp_en2 grp_en2_drv grp_en2 1k
rgrp_en1 grp_en1_drv grp_en1 1k
rgrp_en0 grp_en0_drv grp_en0 1k
rcmp_en cmp_en_drv cmp_en 1k
rcal cal_drv cal 1k
rtrim4 trim4_drv trim4 1k
rtrim3 trim3_drv trim3 1k
rtrim2 trim2_drv trim2 1k
rtrim1 trim1_drv trim1 1k
rtrim0 trim0_drv trim0 1k
rct14 ct14_drv ct14 1k
rct13 ct13_drv ct13 1k
rct12 ct12_drv ct12 1k
rct11 ct11_drv ct11 1k
rct10 ct10_drv ct10 1k
rct9 ct9_drv ct9 1k
rct8 ct8_drv ct8 1k
rct7 ct7_drv ct7 1k
rct6 ct6_drv ct6 1k
rct5 ct5_drv ct5 1k
rct4 ct4_drv ct4 1k
rct3 ct3_drv ct3 1k
rct2 ct2_drv ct2 1k
rct1 ct1_drv ct1 1k
rct0 ct0_drv ct0 1k
rrt15 rt15_drv rt15 1k
rrt14 rt14_drv rt14 1k
rrt13 rt13_drv rt13 1k
rrt12 rt12_drv rt12 1k
rrt11 rt11_drv rt11 1k
rrt10 rt10_drv rt10 1k
rrt9 rt9_drv rt9 1k
rrt8 rt8_drv rt8 1k
rrt7 rt7_drv rt7 1k
rrt6 rt6_drv rt6 1k
rrt5 rt5_drv rt5 1k
rrt4 rt4_drv rt4 1k
rrt3 rt3_drv rt3 1k
rrt2 rt2_drv rt2 1k
rrt1 rt1_drv rt1 1k
rrt0 rt0_drv rt0 1k
aflags [d_ready d_err] [ready err] cell_out

* Channel
xchan vdd 0 vddh iref vddh cath1 cath2 cath3 cath4
+ rt0 rt1 rt2 rt3 rt4 rt5 rt6 rt7 rt8 rt9 rt10 rt11
+ rt12 rt13 rt14 rt15
+ ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11
+ ct12 ct13 ct14
+ trim0 trim1 trim2 trim3 trim4 cal cmp_en cmp
+ grp_en0 grp_en1 grp_en2 grp_en3 grp_en4 grp_en5 grp_en6 grp_en7 grp_en8 grp_en9 grp_en10 grp_en11
+ grp_en12 grp_en13 grp_en14 grp_en15 grp_en16 grp_en17 grp_en18 grp_en19 grp_en20 grp_en21 grp_en22 grp_en23
+ grp_en24 grp_en25 grp_en26 grp_en27 grp_en28 grp_en29 grp_en30 grp_en31 grp_en32 grp_en33 grp_en34 grp_en35
+ grp_en36 grp_en37 grp_en38 grp_en39 grp_en40 grp_en41 grp_en42 grp_en43 grp_en44 grp_en45 grp_en46 grp_en47
+ dis0 dis1 dis2 hostim_channel

* Electrode on cathode 1, discharged at power-on, the other contacts to the anode
vprobe vddh el_top 0
rel el_top el_mid 1.7k
cel el_mid cath1 2u
.ic v(el_mid)={vddh} v(cath1)={vddh}
rcath2 cath2 vddh 10k
rcath3 cath3 vddh 10k
rcath4 cath4 vddh 10k

* Bypass devices whose terminals have not moved
* Checked on this transient against a run without it, figures equal to the fifth digit.
* DC sweeps keep it off: with bypass, single codes of dac_ramp and trim_step converged
* to false operating points.
.option bypass=1

.control
* Restore the default truncation tolerance, which XSPICE lowers to 1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save i(vprobe) v(vdd) v(xchan.vcal) v(xchan.vref) v(en) v(ready) v(err) v(cmp_en) v(grp_en0)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
tran 200n 89u
let isink = i(vprobe)
let vdd = v(vdd)
let vcal = v(xchan.vcal)
let vref = v(xchan.vref)
let en = v(en)
let ready = v(ready)
let cmp_en = v(cmp_en)
let active = v(grp_en0)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let code3 = v(code3)
let code4 = v(code4)
let code5 = v(code5)
let code6 = v(code6)
let code7 = v(code7)
let trim0 = v(trim0)
let trim1 = v(trim1)
let trim2 = v(trim2)
let trim3 = v(trim3)
let trim4 = v(trim4)
wrdata channel.txt isink vdd vcal vref en ready cmp_en active code0 code1 code2 code3 code4 code5 code6 code7 trim0 trim1 trim2 trim3 trim4
let err_end = v(err)[length(v(err)) - 1]
echo "err_end = $&err_end"
rusage all
.endc
.end
