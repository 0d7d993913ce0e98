hostim DAC ramp and output mirror transfer
.include spice/dac_array.spice
.include spice/output_stage.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vhi hi 0 {vdd}
* Reference current with a real source impedance
iiref 0 iref 10u
riref iref 0 1g
ciref iref 0 1p

* Bias at TRIM 16, comparator path off
xbias vdd 0 iref 0 0 0 0 hi 0 vbp vbpc ib_cn ib_cmp vref bias_gen
xload vdd vcal vref 0 cal_load
xcmp vdd 0 vcal vref 0 ib_cmp cmp comparator

* Array into IOUT held at the mirror's input level
* The held node keeps the DC sweep clear of the mirror input, whose Newton steps
* stall when 255 cell drains load it. The array's output moves by under 1e-5 from
* 0.5 to 0.8 V, so the hold costs nothing in the ramp.
xdac vdd 0 vbp vbpc
+ rt0 rt1 rt2 rt3 rt4 rt5 rt6 rt7 rt8 rt9 rt10 rt11
+ rt12 rt13 rt14 rt15
+ ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11
+ ct12 ct13 ct14
+ iout 0 dac_array
vhold iout 0 0.75

* Output stage fed by a swept current, cathode 1 on and held at 2 V
imirror vdd mirror_in dc 0
cwire_iout mirror_in 0 0.2p
xout vdd 0 mirror_in ib_cn 0
+ hi hi hi hi hi hi hi hi hi hi hi hi
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ vcal cath1 cath2 cath3 cath4 output_stage
vcath1 cath1 0 2
vcath2 cath2 0 2
vcath3 cath3 0 2
vcath4 cath4 0 2

* Decode the swept code into row and column lines
vcode code 0 0
brt0 rt0 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > -0.5 ? 1 : 0)
brt1 rt1 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 0.5 ? 1 : 0)
brt2 rt2 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 1.5 ? 1 : 0)
brt3 rt3 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 2.5 ? 1 : 0)
brt4 rt4 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 3.5 ? 1 : 0)
brt5 rt5 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 4.5 ? 1 : 0)
brt6 rt6 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 5.5 ? 1 : 0)
brt7 rt7 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 6.5 ? 1 : 0)
brt8 rt8 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 7.5 ? 1 : 0)
brt9 rt9 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 8.5 ? 1 : 0)
brt10 rt10 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 9.5 ? 1 : 0)
brt11 rt11 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 10.5 ? 1 : 0)
brt12 rt12 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 11.5 ? 1 : 0)
brt13 rt13 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 12.5 ? 1 : 0)
brt14 rt14 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 13.5 ? 1 : 0)
brt15 rt15 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 14.5 ? 1 : 0)
bct0 ct0 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 0.5 ? 1 : 0)
bct1 ct1 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 1.5 ? 1 : 0)
bct2 ct2 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 2.5 ? 1 : 0)
bct3 ct3 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 3.5 ? 1 : 0)
bct4 ct4 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 4.5 ? 1 : 0)
bct5 ct5 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 5.5 ? 1 : 0)
bct6 ct6 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 6.5 ? 1 : 0)
bct7 ct7 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 7.5 ? 1 : 0)
bct8 ct8 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 8.5 ? 1 : 0)
bct9 ct9 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 9.5 ? 1 : 0)
bct10 ct10 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 10.5 ? 1 : 0)
bct11 ct11 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 11.5 ? 1 : 0)
bct12 ct12 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 12.5 ? 1 : 0)
bct13 ct13 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 13.5 ? 1 : 0)
bct14 ct14 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 14.5 ? 1 : 0)

.control
set wr_singlescale
set wr_vecnames

* Sweep the code
dc vcode 0 255 1
let idac = i(vhold)
wrdata ramp.txt idac

* Sweep the mirror input, finely near zero
dc imirror 0 5u 0.5u
let icath = -i(vcath1)
wrdata mirror_low.txt icath
dc imirror 5u 200u 5u
let icath = -i(vcath1)
wrdata mirror_high.txt icath
.endc
.end
