hostim output reference loop, small-signal response at full scale
.include spice/dac_array.spice
.include spice/output_stage.spice
.include spice/discharge.spice
.include spice/hostim_channel.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vhi hi 0 {vdd}

* Reference current with a real source impedance, and the small signal on it
iiref 0 iref dc 10u ac 1u
riref iref 0 1g
ciref iref 0 1p

* Channel at code 255 and TRIM 16, group 1 on cathode 1, legs open
xchan vdd 0 vddh iref vddh cath1 cath2 cath3 cath4
+ hi hi hi hi hi hi hi hi hi hi hi hi
+ hi hi hi hi
+ hi hi hi hi hi hi hi hi hi hi hi hi
+ hi hi hi
+ 0 0 0 0 hi 0 0 cmp
+ hi hi hi hi hi hi hi hi hi hi hi hi
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 hostim_channel

* Electrode at the start of a pulse, its capacitor still discharged
vprobe vddh el_top 0
rel el_top cath1 1.7k
rcath2 cath2 vddh 10k
rcath3 cath3 vddh 10k
rcath4 cath4 vddh 10k

.control
set wr_singlescale
set wr_vecnames

* Take the mirror input and the cathode current against V(VBP)
* Dividing by V(VBP) takes out the bias generator's decoupling, so what is left is the
* array's and the output mirror's own response. A peak of the mirror input over its
* low-frequency value would show a poorly damped reference loop.
ac dec 20 10k 1g
let gain = mag(i(vprobe) / v(xchan.vbp))
let node = mag(v(xchan.iout) / v(xchan.vbp))
wrdata loop.txt gain node
.endc
.end
