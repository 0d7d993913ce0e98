hostim array code walk across row and column boundaries
vdd vdd 0 {vdd}
vhi hi 0 {vdd}

* Reference current with a real source impedance
iiref 0 iref 10u
riref iref 0 1g
ciref iref 0 1p

* Mirror the reference into three sinks
* Bench copy of the bias generator at TRIM 16: 10 uA for VBP and IB_CN, one 0.4 uA unit for VBPC.
xmref iref iref 0 0 sky130_fd_pr__nfet_01v8 l=20 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=25
xmsink_vbp vbp iref 0 0 sky130_fd_pr__nfet_01v8 l=20 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=25
xmsink_vbpc vbpc iref 0 0 sky130_fd_pr__nfet_01v8 l=20 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xmsink_cn pbias iref 0 0 sky130_fd_pr__nfet_01v8 l=20 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=25

* Cascoded PMOS diode for VBP, sixteen unit sources and cascodes as in the array
xmdiode_src ptail vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=16
xmdiode_cas vbp vbpc ptail vdd sky130_fd_pr__pfet_01v8 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16

* PMOS diode for VBPC
xmvbpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* IB_CN source into the mirror input's cascode bias
xmcn_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1
xmcn_source vcn pbias vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1

* Extracted array, idle units to ground
xdac vdd 0 vbp vbpc
+ rt0 rt1 rt2 rt3 rt4 rt5 rt6 rt7 rt8 rt9 rt10 rt11 rt12 rt13 rt14 rt15
+ ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14
+ iout 0 dac_array

* Bench copy of the output mirror's input: three 21/1.4 elements under a 90/1 cascode
xmr1 xr iout ref_gnd ref_gnd sky130_fd_pr__nfet_01v8 l=1.4 w=21 ad=6.09 as=6.09 pd=42.58 ps=42.58 m=1
xmr2 xr iout ref_gnd ref_gnd sky130_fd_pr__nfet_01v8 l=1.4 w=21 ad=6.09 as=6.09 pd=42.58 ps=42.58 m=1
xmr3 xr iout ref_gnd ref_gnd sky130_fd_pr__nfet_01v8 l=1.4 w=21 ad=6.09 as=6.09 pd=42.58 ps=42.58 m=1
xmcr iout vcn xr ref_gnd sky130_fd_pr__nfet_g5v0d10v5 l=1 w=90 ad=26.1 as=26.1 pd=180.6 ps=180.6 m=1

* Cascode gate from IB_CN: replica diode on a long triode device, and its gate capacitors
xmb1 vcn vcn vb ref_gnd sky130_fd_pr__nfet_g5v0d10v5 l=1 w=5.65 ad=1.639 as=1.639 pd=11.88 ps=11.88 m=1
xmb2 vb vcn ref_gnd ref_gnd sky130_fd_pr__nfet_01v8 l=4 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xmcap1 ref_gnd vcn ref_gnd ref_gnd sky130_fd_pr__nfet_01v8 l=20 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=1
xmcap2 ref_gnd vcn ref_gnd ref_gnd sky130_fd_pr__nfet_01v8 l=20 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=1

* Return the mirror input's ground through its own supply
* Its current is IOUT plus the constant IB_CN, so a code step reads as a step of IOUT.
vret ref_gnd 0 0

* Map the sweep onto four stretches of codes, then decode rows and columns, each through 1 kOhm
* Compare against half-integers: a B-source >= on an integer misreads.
vwalk walk 0 0
bcode code 0 v = v(walk) + 13 + (v(walk) > 5.5 ? 106 : 0) + (v(walk) > 11.5 ? 106 : 0) + (v(walk) > 17.5 ? 9 : 0)
brt0 rt0_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > -0.5 ? 1 : 0)
rrt0 rt0_src rt0 1k
brt1 rt1_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 0.5 ? 1 : 0)
rrt1 rt1_src rt1 1k
brt2 rt2_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 1.5 ? 1 : 0)
rrt2 rt2_src rt2 1k
brt3 rt3_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 2.5 ? 1 : 0)
rrt3 rt3_src rt3 1k
brt4 rt4_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 3.5 ? 1 : 0)
rrt4 rt4_src rt4 1k
brt5 rt5_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 4.5 ? 1 : 0)
rrt5 rt5_src rt5 1k
brt6 rt6_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 5.5 ? 1 : 0)
rrt6 rt6_src rt6 1k
brt7 rt7_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 6.5 ? 1 : 0)
rrt7 rt7_src rt7 1k
brt8 rt8_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 7.5 ? 1 : 0)
rrt8 rt8_src rt8 1k
brt9 rt9_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 8.5 ? 1 : 0)
rrt9 rt9_src rt9 1k
brt10 rt10_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 9.5 ? 1 : 0)
rrt10 rt10_src rt10 1k
brt11 rt11_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 10.5 ? 1 : 0)
rrt11 rt11_src rt11 1k
brt12 rt12_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 11.5 ? 1 : 0)
rrt12 rt12_src rt12 1k
brt13 rt13_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 12.5 ? 1 : 0)
rrt13 rt13_src rt13 1k
brt14 rt14_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 13.5 ? 1 : 0)
rrt14 rt14_src rt14 1k
brt15 rt15_src 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) > 14.5 ? 1 : 0)
rrt15 rt15_src rt15 1k
bct0 ct0_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 0.5 ? 1 : 0)
rct0 ct0_src ct0 1k
bct1 ct1_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 1.5 ? 1 : 0)
rct1 ct1_src ct1 1k
bct2 ct2_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 2.5 ? 1 : 0)
rct2 ct2_src ct2 1k
bct3 ct3_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 3.5 ? 1 : 0)
rct3 ct3_src ct3 1k
bct4 ct4_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 4.5 ? 1 : 0)
rct4 ct4_src ct4 1k
bct5 ct5_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 5.5 ? 1 : 0)
rct5 ct5_src ct5 1k
bct6 ct6_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 6.5 ? 1 : 0)
rct6 ct6_src ct6 1k
bct7 ct7_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 7.5 ? 1 : 0)
rct7 ct7_src ct7 1k
bct8 ct8_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 8.5 ? 1 : 0)
rct8 ct8_src ct8 1k
bct9 ct9_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 9.5 ? 1 : 0)
rct9 ct9_src ct9 1k
bct10 ct10_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 10.5 ? 1 : 0)
rct10 ct10_src ct10 1k
bct11 ct11_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 11.5 ? 1 : 0)
rct11 ct11_src ct11 1k
bct12 ct12_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 12.5 ? 1 : 0)
rct12 ct12_src ct12 1k
bct13 ct13_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 13.5 ? 1 : 0)
rct13 ct13_src ct13 1k
bct14 ct14_src 0 v = {vdd} * (v(code) - 16 * floor(v(code) / 16 + 1e-6) > 14.5 ? 1 : 0)
rct14 ct14_src ct14 1k

* Keep one static XSPICE instance in the deck
* With an event-driven instance ngspice runs the sweep on its event path, which starts
* each code from the last solution instead of solving it from scratch.
.model hold_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
astatic [hi] [d_static] hold_in

.control
* Walk every boundary in one sweep
echo walking codes 13 to 18, 125 to 130, 237 to 242 and 252 to 255
dc vwalk 0 21 1
let walk = i(vret)
let steps = walk[1,21] - walk[0,20]

* Keep the steps inside each stretch
let worst = vecmin(steps[0,4])
if vecmin(steps[6,10]) < worst
  let worst = vecmin(steps[6,10])
end
if vecmin(steps[12,16]) < worst
  let worst = vecmin(steps[12,16])
end
if vecmin(steps[18,20]) < worst
  let worst = vecmin(steps[18,20])
end
let min_step_ua = worst * 1e6
print min_step_ua
.endc
.end
