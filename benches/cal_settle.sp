hostim calibration trial settling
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

* Calibration lines in the controller's order, clock edges at 0.5 us and every 1 us
* CAL and CMP_EN rise on the first edge, every RT and CT line on the next, and the
* synchroniser samples CMP 3 clocks later, at 4.5 us (TRIM 16). The decision loads
* TRIM 24 two clocks later, at 6.5 us, and CMP is sampled again at 9.5 us. TRIM 24 is then
* held to 19.5 us and TRIM 16 to 29.5 us, which gives both codes' settled levels.
* A DC sweep of the settled codes fell back to a transient operating point at every
* code (about 90 s each).
vcal_step cal_drv 0 pwl(0 0 0.5u 0 0.501u {vdd})
vunits_step units_drv 0 pwl(0 0 1.5u 0 1.501u {vdd})
rcal cal_drv cal 1k
rcmp_en cal_drv cmp_en 1k
rrt0 units_drv rt0 1k
rrt1 units_drv rt1 1k
rrt2 units_drv rt2 1k
rrt3 units_drv rt3 1k
rrt4 units_drv rt4 1k
rrt5 units_drv rt5 1k
rrt6 units_drv rt6 1k
rrt7 units_drv rt7 1k
rrt8 units_drv rt8 1k
rrt9 units_drv rt9 1k
rrt10 units_drv rt10 1k
rrt11 units_drv rt11 1k
rrt12 units_drv rt12 1k
rrt13 units_drv rt13 1k
rrt14 units_drv rt14 1k
rrt15 units_drv rt15 1k
rct0 units_drv ct0 1k
rct1 units_drv ct1 1k
rct2 units_drv ct2 1k
rct3 units_drv ct3 1k
rct4 units_drv ct4 1k
rct5 units_drv ct5 1k
rct6 units_drv ct6 1k
rct7 units_drv ct7 1k
rct8 units_drv ct8 1k
rct9 units_drv ct9 1k
rct10 units_drv ct10 1k
rct11 units_drv ct11 1k
rct12 units_drv ct12 1k
rct13 units_drv ct13 1k
rct14 units_drv ct14 1k

* Trim lines, TRIM3 set by the first decision and cleared again at 19.5 us
vtrim4 trim4_drv 0 {vdd}
vtrim3 trim3_drv 0 pwl(0 0 6.5u 0 6.501u {vdd} 19.5u {vdd} 19.501u 0)
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 trim3_drv trim3 1k
rtrim4 trim4_drv trim4 1k

* Channel with every group off and leg 1 closed, as after a reset
xchan vdd 0 vddh iref vddh cath1 cath2 cath3 cath4
+ rt0 rt1 rt2 rt3 rt4 rt5 rt6 rt7 rt8 rt9 rt10 rt11 rt12 rt13 rt14 rt15
+ ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14
+ trim0 trim1 trim2 trim3 trim4 cal cmp_en cmp
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ hi 0 0 hostim_channel
ccmp cmp 0 5f
rcath1 cath1 vddh 1.7k
rcath2 cath2 vddh 10k
rcath3 cath3 vddh 10k
rcath4 cath4 vddh 10k

.control
set wr_singlescale
set wr_vecnames

* Run both trials and hold the settled codes
save v(vdd) v(xchan.vcal) v(xchan.vref) v(cmp) v(trim3)
tran 100n 29.6u
let vdiff = v(xchan.vcal) - v(xchan.vref)
let vdd = v(vdd)
let cmp = v(cmp)
wrdata trials.txt vdiff cmp vdd
.endc
.end
