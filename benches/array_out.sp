hostim unit array output admittance and gate load at full scale
.include spice/dac_array.spice
.include spice/output_stage.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vhi hi 0 {vdd}
* Reference current with a real source impedance
iiref 0 iref 10u
riref iref 0 1g
ciref iref 0 1p

* Bias the array and the mirror at TRIM 16, comparator off
xbias vdd 0 iref 0 0 0 0 hi 0 bg_vbp bg_vbpc ib_cn ib_cmp vref bias_gen
* Load the bias generator with the calibration load and the disabled comparator
xload vdd vcal vref 0 cal_load
xcmp vdd 0 vcal vref 0 ib_cmp cmp comparator

* Probe the array's gate lines for their load
vp_vbp bg_vbp vbp dc 0 ac 0
vp_vbpc bg_vbpc vbpc dc 0 ac 0

* Run the array at code 255, idle units into ground
xdac vdd 0 vbp vbpc
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ iout_a 0 dac_array

* Probe the array's output, positive into the array
vp_out iout iout_a dc 0
* Inject the small-signal current into IOUT, set by alter
iac 0 iout dc 0 ac 0
* Add the channel's wire estimate on IOUT
cwire_iout iout 0 0.2p

* Set IOUT's operating point with the mirror, group 1 on cathode 1 into 1.7 kOhm to VDDH
xout vdd 0 vddh iout ib_cn 0
+ hi hi hi hi hi hi hi hi hi hi hi hi
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ vcal cath1 cath2 cath3 cath4 output_stage
rload1 cath1 vddh 1.7k
rload2 cath2 vddh 1.7k
rload3 cath3 vddh 1.7k
rload4 cath4 vddh 1.7k

.control
set wr_singlescale
set wr_vecnames
op
* Print the array's current and the bias nodes
let iarray_ua = -i(vp_out) * 1e6
let viout = v(iout)
let vvbp = v(vbp)
let vvbpc = v(vbpc)
print iarray_ua viout vvbp vvbpc

* Take the output admittance, Y = I(array) / V(array pin), from 10 Hz to 100 MHz
alter @iac[acmag] = 1
ac dec 10 10 100meg
let yout = i(vp_out) / v(iout_a)
let rout = 1 / real(yout)
let cout = imag(yout) / (2 * pi * real(frequency))
wrdata array_out.txt rout cout
* R at 100 Hz and C at 1 kHz, where both are flat (indices 10 and 20); C again at 1 MHz,
* above the bias generator's and the cascodes' poles
let r_out_mohm = rout[10] / 1e6
let c_out_pf = cout[20] * 1e12
let c_out_pf_1meg = cout[50] * 1e12
print r_out_mohm c_out_pf c_out_pf_1meg

* Take the gate load of VBP as Im(I) / (w V) on the array's side of its probe
alter @iac[acmag] = 0
alter @vp_vbp[acmag] = 1
ac dec 10 10 100meg
let ybp = i(vp_vbp) / v(vbp)
let cbp = imag(ybp) / (2 * pi * real(frequency))
let c_vbp_pf = cbp[20] * 1e12
let c_vbp_pf_1meg = cbp[50] * 1e12
wrdata array_vbp.txt cbp
print c_vbp_pf c_vbp_pf_1meg

* Take the gate load of VBPC in the same way
alter @vp_vbp[acmag] = 0
alter @vp_vbpc[acmag] = 1
ac dec 10 10 100meg
let ybpc = i(vp_vbpc) / v(vbpc)
let cbpc = imag(ybpc) / (2 * pi * real(frequency))
let c_vbpc_pf = cbpc[20] * 1e12
let c_vbpc_pf_1meg = cbpc[50] * 1e12
wrdata array_vbpc.txt cbpc
print c_vbpc_pf c_vbpc_pf_1meg
rusage all
.endc
.end
