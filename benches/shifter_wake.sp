hostim discharge legs waking with VDD absent
.include spice/discharge.spice

* Ramp VDDH over 100 us with VDD at zero, then bring VDD up and close leg 2
xdis vdd 0 vddh vddh dis0 dis1 dis2 cath cath cath cath discharge
vdd vdd 0 pwl(0 0 500u 0 510u {vdd})
vddh vddh 0 pwl(0 0 10u 0 {10u+vddh*20u} {vddh})
rdis0 dis0 0 10k
rdis2 dis2 0 10k
vdis1 dis1_src 0 pwl(0 0 600u 0 600.01u {vdd})
rdis1 dis1_src dis1 1k

* Ramp VDDH over 10 ms in a second copy, VDD held at zero
xdis_slow 0 0 vddh_slow vddh_slow 0 0 0 cath_slow cath_slow cath_slow cath_slow discharge
vddh_slow vddh_slow 0 pwl(0 0 10u 0 {10u+vddh*2m} {vddh})

* Charged electrodes on the cathodes
vprobe vddh anode_el 0
rel anode_el mid 1.7k
cel mid cath 2u ic=0.65
vprobe_slow vddh_slow anode_slow 0
rel_slow anode_slow mid_slow 1.7k
cel_slow mid_slow cath_slow 2u ic=0.65

.control
save i(vprobe) i(vprobe_slow)
tran 1u 10.2m uic
* Judge from 5 us, after the uic start has charged the cathode's junctions
let ileg = abs(i(vprobe))
let ileg_slow = abs(i(vprobe_slow))
meas tran ipeak max ileg from=5u to=500u
meas tran ipeak_slow max ileg_slow from=5u to=10.2m
meas tran ion avg i(vprobe) from=650u to=700u
let peak_ua = max(ipeak, ipeak_slow) * 1e6
let ion_ua = abs(ion) * 1e6
echo "leg_current_ua = $&peak_ua"
echo "leg2_on_ua = $&ion_ua"
.endc
.end
