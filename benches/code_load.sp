hostim low code written before STIM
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
vlegs legs_src 0 pwl(0 {vdd} 20.2u {vdd} 20.201u 0)
rlegs legs_src legs 1k

* Release group 1 at 21.2 us, 1 ns edges through 1 kOhm
* CODE changes from the value before to code 1 at 1.2 us, 20 us ahead of the release.
vrelease rel_src 0 pwl(0 0 21.2u 0 21.201u {vdd})
rrelease rel_src rel 1k
xchan vdd 0 vddh iref vddh cath1 cath2 cath3 cath4
+ rt0 rt1 rt2 rt3 rt4 rt5 rt6 rt7 rt8 rt9 rt10 rt11
+ rt12 rt13 rt14 rt15
+ ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11
+ ct12 ct13 ct14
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

* Decode the code into row and column lines, each through 1 kOhm
* Compare against half-integers: a B-source >= on an integer misreads.
vcode code 0 pwl(0 {before} 1.2u {before} 1.21u 1)
.param before=0
brt0 rt0_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > -0.5 ? 1 : 0)
brt1 rt1_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 0.5 ? 1 : 0)
brt2 rt2_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 1.5 ? 1 : 0)
brt3 rt3_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 2.5 ? 1 : 0)
brt4 rt4_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 3.5 ? 1 : 0)
brt5 rt5_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 4.5 ? 1 : 0)
brt6 rt6_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 5.5 ? 1 : 0)
brt7 rt7_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 6.5 ? 1 : 0)
brt8 rt8_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 7.5 ? 1 : 0)
brt9 rt9_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 8.5 ? 1 : 0)
brt10 rt10_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 9.5 ? 1 : 0)
brt11 rt11_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 10.5 ? 1 : 0)
brt12 rt12_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 11.5 ? 1 : 0)
brt13 rt13_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 12.5 ? 1 : 0)
brt14 rt14_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 13.5 ? 1 : 0)
brt15 rt15_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 14.5 ? 1 : 0)
bct0 ct0_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 0.5 ? 1 : 0)
bct1 ct1_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 1.5 ? 1 : 0)
bct2 ct2_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 2.5 ? 1 : 0)
bct3 ct3_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 3.5 ? 1 : 0)
bct4 ct4_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 4.5 ? 1 : 0)
bct5 ct5_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 5.5 ? 1 : 0)
bct6 ct6_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 6.5 ? 1 : 0)
bct7 ct7_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 7.5 ? 1 : 0)
bct8 ct8_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 8.5 ? 1 : 0)
bct9 ct9_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 9.5 ? 1 : 0)
bct10 ct10_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 10.5 ? 1 : 0)
bct11 ct11_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 11.5 ? 1 : 0)
bct12 ct12_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 12.5 ? 1 : 0)
bct13 ct13_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 13.5 ? 1 : 0)
bct14 ct14_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 14.5 ? 1 : 0)
rrt0 rt0_src rt0 1k
rrt1 rt1_src rt1 1k
rrt2 rt2_src rt2 1k
rrt3 rt3_src rt3 1k
rrt4 rt4_src rt4 1k
rrt5 rt5_src rt5 1k
rrt6 rt6_src rt6 1k
rrt7 rt7_src rt7 1k
rrt8 rt8_src rt8 1k
rrt9 rt9_src rt9 1k
rrt10 rt10_src rt10 1k
rrt11 rt11_src rt11 1k
rrt12 rt12_src rt12 1k
rrt13 rt13_src rt13 1k
rrt14 rt14_src rt14 1k
rrt15 rt15_src rt15 1k
rct0 ct0_src ct0 1k
rct1 ct1_src ct1 1k
rct2 ct2_src ct2 1k
rct3 ct3_src ct3 1k
rct4 ct4_src ct4 1k
rct5 ct5_src ct5 1k
rct6 ct6_src ct6 1k
rct7 ct7_src ct7 1k
rct8 ct8_src ct8 1k
rct9 ct9_src ct9 1k
rct10 ct10_src ct10 1k
rct11 ct11_src ct11 1k
rct12 ct12_src ct12 1k
rct13 ct13_src ct13 1k
rct14 ct14_src ct14 1k

* Bypass devices whose terminals have not moved
.option bypass=1

.control
set wr_singlescale
set wr_vecnames
save i(vprobe) v(rel) v(vdd) v(xchan.iout)

* Write code 1 over code 0 and over code 255
foreach before 0 255
  alterparam before = $before
  reset
  tran 5n 26.2u 0 50n
  let isink = i(vprobe)
  let release = v(rel)
  let vdd = v(vdd)
  let vmirror = v(xchan.iout)
  wrdata load_{$before}.txt isink release vdd vmirror
end
rusage all
.endc
.end
