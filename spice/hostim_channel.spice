* hostim analog channel
.subckt hostim_channel VDD VSS VDDH IREF ANODE CATH1 CATH2 CATH3 CATH4
+ RT0 RT1 RT2 RT3 RT4 RT5 RT6 RT7 RT8 RT9
+ RT10 RT11 RT12 RT13 RT14 RT15
+ CT0 CT1 CT2 CT3 CT4 CT5 CT6 CT7 CT8 CT9
+ CT10 CT11 CT12 CT13 CT14
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CAL CMP_EN CMP
+ GRP_EN0 GRP_EN1 GRP_EN2 GRP_EN3 GRP_EN4 GRP_EN5 GRP_EN6 GRP_EN7 GRP_EN8 GRP_EN9 GRP_EN10 GRP_EN11
+ GRP_EN12 GRP_EN13 GRP_EN14 GRP_EN15 GRP_EN16 GRP_EN17 GRP_EN18 GRP_EN19 GRP_EN20 GRP_EN21 GRP_EN22 GRP_EN23
+ GRP_EN24 GRP_EN25 GRP_EN26 GRP_EN27 GRP_EN28 GRP_EN29 GRP_EN30 GRP_EN31 GRP_EN32 GRP_EN33 GRP_EN34 GRP_EN35
+ GRP_EN36 GRP_EN37 GRP_EN38 GRP_EN39 GRP_EN40 GRP_EN41 GRP_EN42 GRP_EN43 GRP_EN44 GRP_EN45 GRP_EN46 GRP_EN47
+ DIS0 DIS1 DIS2

* Bias and trim
xbias VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CMP_EN VBP VBPC IB_CN IB_CMP VREF bias_gen

* Unit array, idle units dump to ground
xdac VDD VSS VBP VBPC
+ RT0 RT1 RT2 RT3 RT4 RT5 RT6 RT7 RT8 RT9
+ RT10 RT11 RT12 RT13 RT14 RT15
+ CT0 CT1 CT2 CT3 CT4 CT5 CT6 CT7 CT8 CT9
+ CT10 CT11 CT12 CT13 CT14
+ IOUT VSS dac_array

* Output mirror
xout VDD VSS VDDH IOUT IB_CN CAL
+ GRP_EN0 GRP_EN1 GRP_EN2 GRP_EN3 GRP_EN4 GRP_EN5 GRP_EN6 GRP_EN7 GRP_EN8 GRP_EN9 GRP_EN10 GRP_EN11
+ GRP_EN12 GRP_EN13 GRP_EN14 GRP_EN15 GRP_EN16 GRP_EN17 GRP_EN18 GRP_EN19 GRP_EN20 GRP_EN21 GRP_EN22 GRP_EN23
+ GRP_EN24 GRP_EN25 GRP_EN26 GRP_EN27 GRP_EN28 GRP_EN29 GRP_EN30 GRP_EN31 GRP_EN32 GRP_EN33 GRP_EN34 GRP_EN35
+ GRP_EN36 GRP_EN37 GRP_EN38 GRP_EN39 GRP_EN40 GRP_EN41 GRP_EN42 GRP_EN43 GRP_EN44 GRP_EN45 GRP_EN46 GRP_EN47
+ VCAL CATH1 CATH2 CATH3 CATH4 output_stage

* Calibration load and comparator
xload VDD VCAL VREF VSS cal_load
xcmp VDD VSS VCAL VREF CMP_EN IB_CMP CMP comparator

* Discharge legs
xdis VDD VSS VDDH ANODE DIS0 DIS1 DIS2 CATH1 CATH2 CATH3 CATH4 discharge

* Load the top-level nets, wire estimates
cwire_iout IOUT VSS 0.2p
cwire_vcal VCAL VSS 0.1p
cwire_vref VREF VSS 0.1p
cwire_cath1 CATH1 VSS 0.3p
cwire_cath2 CATH2 VSS 0.3p
cwire_cath3 CATH3 VSS 0.3p
cwire_cath4 CATH4 VSS 0.3p

.ends
