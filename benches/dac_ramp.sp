hostim DAC ramp into cathode 1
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

* Channel at TRIM 16 with group 1 on cathode 1 and the legs open
xchan vdd 0 vddh iref vddh cath1 cath2 cath3 cath4
+ rt0 rt1 rt2 rt3 rt4 rt5 rt6 rt7 rt8 rt9 rt10 rt11
+ rt12 rt13 rt14 rt15
+ ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11
+ ct12 ct13 ct14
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

* Bypass devices whose terminals have not moved
.option bypass=1

* Keep the state ring short, and skip the plain Newton attempt of a fresh solve
* In this ngspice build each sweep point limits BSIM4 against the state of maxord + 1
* points back, so a code whose lines switched still disturbs the next codes. maxord=1
* makes that two points instead of three, and a code that misses continuation always
* needs gmin stepping here. Both leave the DC solution as it is.
.option maxord=1 noopiter

* Keep one static XSPICE instance in the deck
* With an event-driven instance ngspice runs the sweep on its event path, which starts
* each code from the last solution. Without it every code is solved from scratch and
* the mirror input needs gmin stepping.
.model hold_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
astatic [hi] [d_static] hold_in

.control
set wr_singlescale
set wr_vecnames
save i(vprobe) v(cath1) v(xchan.iout)

* Sweep the code downwards
* Going down from full scale takes about half the Newton iterations of a sweep from
* zero up, and gives the same currents.
dc vcode 255 0 -1
let isink = i(vprobe)
let vcath = v(cath1)
let vmirror = v(xchan.iout)
wrdata ramp.txt isink vcath vmirror

* Find steps under a quarter or over four times the mean step
let steps = isink[0,254] - isink[1,255]
let lsb = mean(steps)
let first = -1
let last = -1
let k = 0
while k < 255
  if steps[k] < 0.25 * lsb
    if first < 0
      let first = k
    end
    let last = k
  end
  if steps[k] > 4 * lsb
    if first < 0
      let first = k
    end
    let last = k
  end
  let k = k + 1
end

* Sweep those codes again without bypass
* Bypass lets single codes converge to a false point (the mirror input near 1.8 V and
* twice full scale). The post script takes these codes from ramp_fix.txt, so a real
* step that small or that large is judged as the careful sweep finds it.
if first > -0.5
  let hi = 256 - first
  if hi > 255
    let hi = 255
  end
  let lo = 253 - last
  if lo < 0
    let lo = 0
  end
  echo sweeping codes $&hi down to $&lo again without bypass
  option bypass=0
  dc vcode $&hi $&lo -1
  let isink_fix = i(vprobe)
  wrdata ramp_fix.txt isink_fix
end
rusage all
.endc
.end
