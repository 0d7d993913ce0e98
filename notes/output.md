# Output stage and calibration path

## Structure

- `output_ref`: three nfet_01v8 15/1 reference elements under one nfet_g5v0d10v5 90/1 cascode. The mirror gate line is the IOUT node itself. VCN comes from IB_CN through a g5v0d10v5 replica diode (5.65/1, the reference cascode's current density at 10 uA) stacked on a long nfet_01v8 in triode (1/4, gate on VCN), which sets V_x. Two nfet_01v8 30/20 gate capacitors (about 10 pF) hold VCN.
- `output_slice`: two separate 15/1 mirror elements (never one 30/1 device), a g5v0d10v5 60/1 cascode, and a gate switch: a local inverter of EN, then a PMOS from VCN and an NMOS to ground, both driven by the inverted enable.
- `cal_cascode`: the same cascode and gate switch without mirror elements, on a group 1 slice's drain.
- `cal_load`: res_high_po units 5.73 x 16.74 um (about 1 kOhm). R_ref is 51 in series, R_d is ten parallel strings of four (0.4 units), so the ratio is exactly 127.5.
- `comparator`: NMOS pair 40/4 (160 um2) in weak inversion, pfet_01v8_lvt loads 12/12, pfet_01v8_lvt 8/4 second stage over a 10 uA sink, two inverters. EN low grounds the bias gate and the second-stage output and opens a series switch above the second stage.

## Design failures met

1. **IOUT too high at ss_cold.** With 10/1 elements the reference needs 0.805 V at 53 uA per element at ss_cold, over the 0.80 V budget. Fix: 15/1 elements, 0.771 V.
2. **VCN too close to VDD.** The g5v0d10v5 threshold is near 1 V at ss_cold with the source at 0.3 V. A 40/2 cascode at 106 uA needs VCN = 1.56 V, which leaves the IB_CN source in bias_gen no headroom at 1.62 V. L = 0.5 gives a low VCN, but only 2.9 MOhm per slice (0.8% between VCAL and VDDH - 2.17 V). Fix: 60/1 cascodes and V_x about 0.27 V at ss_cold: VCN 1.38 V, and the 12 slices still give 1.5 to 2.0 MOhm.
3. **Gain error from model bins.** With each slice as one 30/1 device against three 15/1 reference devices, the gain was 8.037 at full scale and 8.31 at code 1, because W = 15 and W = 30 fall in different model bins. Fix: two 15/1 instances per slice; the gain is now 8.006 to 8.008.
4. **V_x too high.** A 1/6 triode device put V_x at 0.39 V, which takes headroom from the reference cascode. Fix: 1/4, so V_x is 0.27 V (ss_cold) to 0.34 V (ff_hot).
5. **VCN collapses at pulse start.** Twelve cascode gates (about 2 pF) at ground share charge with VCN when GRP_EN rises. Without a reservoir VCN fell by 475 mV, the reference's V_x collapsed, IOUT (ideal source) went to 1.75 V and the cathode current overshot by 85%. Fix: 10 pF of gate capacitance on VCN in output_ref. The dip is now 183 mV, the overshoot under 1%, and the current is within 2.5% 60 ns after the step at every corner.
6. **pfet_01v8 threshold near 1 V.** A pfet_01v8 12/4 load needs VSG = 1.25 V at 5 uA (tt), which pushed the comparator's input pair into triode (both first-stage nodes at 0.55 V). Fix: pfet_01v8_lvt loads (VSG 0.6 to 0.85 V). Anyone using pfet_01v8 loads near 1.62 V should check this.
7. **Disabled comparator drew 100 nA at ff_hot.** An L = 0.15 pfet that is off with 1.98 V across it leaks about 95 nA at 85 C (drain-induced barrier lowering), and so did the LVT second stage. Fix: L = 0.35 for every logic pfet (also in the slice inverters, 48 of them), and a series pfet switch above the second stage. Now 0.1 to 0.4 nA.
8. **Comparator offset too large.** A 20/4 pair with LVT 24/3 loads gave a sigma of 1.28 mV over 10 samples. The LVT loads mismatch by 1.7 mV sigma per pair, and with W/L = 8 their gm was half the pair's. Fix: loads 12/12 (lower gm, 144 um2) and a 40/4 pair: 0.39 mV sigma.
9. **R_d ratio sigma.** Five strings of two units gave about 0.37% at 3 sigma on R_ref/R_d (0.36% sigma per unit). Fix: ten strings of four (40 units): 0.064% sigma, 0.19% at 3 sigma over 10 samples.

10. **Cathode current bows at low codes.** With cathode 1 loaded through 1.7 kOhm to VDDH, as at the start of a pulse, the cathode stays near VDDH at low codes, and each slice cascode (nfet_g5v0d10v5 60/1) then has about 4.5 V from drain to source while it runs in weak inversion. The model's impact-ionization current, which flows from the drain into the substrate, adds to the cathode current. At tt with 5 uA into the mirror it is 5.6% of a slice's drain current at 4.55 V, 0.6% at 4 V and 0.04% at 3 V. At full scale the cathode sits at 2.8 V, so the gain falls from 8.41 at code 1 to 8.01 at code 255, and the one-circuit ramp shows an INL of 1.28 LSB at tt (peak near code 64, DNL 0.06 LSB). At ff_hot with VDD at 1.62 V (VDDH 5.5 V) the ramp gives steps of 5.66 uA at code 1, 5.34 uA at code 16 and 4.96 uA at full scale, code 128 lies 0.73% of full scale above the line, and the INL is 2.95 LSB (DNL 0.14 LSB). This is the bow that the whole channel's code walk showed at that crossing (5.37 uA near code 16, code 128 0.91% high), and the `inl_fast_low_supply` row keeps the case. Cascodes of 120/2 (same current density) only lower the share at 5 V from 5.0% to 4.4%. Not fixed yet: the drop must be shared, for example by a second g5v0d10v5 device in each slice with its gate near VDDH - 2.5 V, which leaves 2.2 V of compliance at full scale.
   A stacked slice was built and measured, and is not merged. A nfet_g5v0d10v5 30/1 sits between
   the cascode and the cathode, its gate at 2/3 VDDH from three res_high_po strips of 0.35 x 714 um
   (2.4 uA from 5 V) with a 20/20 g5v0d10v5 gate capacitor (1.2 pF). Each device then sees at most
   about 3.1 V at code 1, the gain runs from 8.32 at code 1 to 8.01 at full scale at ff_hot with
   VDDH 5.5 V, and the one-run ramp's INL falls to 0.13 LSB at tt and 0.12 LSB at ff_hot with VDD
   1.62 V. `steering`, `cal_gain`, `fast_edge`, `idle`, `discharge` and `shifter_wake` passed at
   every corner and `group_match` read 0.861% (30 samples). Two tt mismatch samples of the ramp
   gave INL 0.11 and 0.53 LSB, but needed 48,271 and 55,798 Newton iterations against 20,018 and
   26,795 for the same samples of the single cascode (about 1,400 s a run). The node between
   the two devices of an off slice is set by leakage alone, like the decoder nodes of integration
   item 11, and 36 off slices carry one each. `dac_ramp` takes 60% of the sign-off's time, so
   doubling it would take the whole `.ci/run` past its 120-minute limit. The stack waits for a
   cheaper code sweep, or a bias that defines that node without a current into the cathode.
11. **Overshoot at the pulse edge.** Whole-channel runs before the unit cells' switch low level was tied to VSS showed 4.3 to 5.8% of overshoot at the pulse start and ringing for over a microsecond. In `fast_edge` at ss_cold the array's bias nodes now stay within 0.03 mV of their final values from 1 us after the release, and the step overshoots by 1.3% and stays within 2.5% from 58 ns on. The output stage alone, fed by an ideal current step, overshoots by 1.1%: V(VCN) dips by 180 mV when the 12 cascode gates take their charge, and the slice drains X sit 1.5 mV above the reference's XR until VCN recovers. The `edge_in_band` and `edge_overshoot` rows keep this.

## Unit array at the mirror input

At code 255 and TRIM 16 the extracted unit array drives IOUT as a current source of 241 to
693 MOhm in parallel with about 1.05 pF. `benches/array_out.sp` holds IOUT at its operating point
with the output stage (group 1 on cathode 1 into 1.7 kOhm to VDDH), feeds the array from the
real bias generator, injects a small-signal current into IOUT and divides the array's current,
taken in a 0 V probe at its pin, by the pin's voltage. It takes the gate load of VBP and VBPC
in the same way, with the small signal in a 0 V probe between the bias generator and the array.
The deck is no sign-off row. It was run through `signoff sim` with an uncommitted configuration
that includes `signoff/hostim.toml` and adds it as a bench, so the array is its extraction.

| Corner | I(IOUT) | V(IOUT) | R at 100 Hz | C at 1 kHz | C at 1 MHz | VBP load | VBPC load |
|---|---|---|---|---|---|---|---|
| tt | 158.08 uA | 0.745 V | 484 MOhm | 1.054 pF | 0.938 pF | 13.73 pF | 0.779 pF |
| ss_cold | 155.71 uA | 0.770 V | 241 MOhm | 1.079 pF | 0.976 pF | 14.08 pF | 0.809 pF |
| ff_hot | 159.59 uA | 0.709 V | 693 MOhm | 1.034 pF | 0.885 pF | 13.25 pF | 0.772 pF |

R and C hold within 1% from 10 Hz to about 3 kHz at tt (R 484.5 MOhm at 25 Hz, 487 MOhm at
2.5 kHz). Higher up, VBP and VBPC move with IOUT through the array, so the real part of the
admittance turns negative near 80 kHz and R falls to about 0.3 MOhm above 2 MHz, while C settles
near 0.65 pF above 10 MHz. The block benches (`steering`, `group_match`, `split`) solve DC points
only, so they take the low-frequency values at their worst: 241 MOhm and 1.08 pF at IOUT, 14.1 pF
on VBP and 0.81 pF on VBPC. They feed IOUT with 159.375 uA (255 units of 0.625 uA), the full scale
that the trim sets at every corner, rather than the 155.7 to 159.6 uA that TRIM 16 gives.

## Split accuracy

`benches/split.sp` sweeps all 51 SPLIT words that the controller accepts, with exactly the slices
that it enables for each (the first 0, 3, 4, 6, 8, 9 or 12 slices of a group for field codes 0 to
6). It holds the bias generator and the output stage, fed as in `steering`, and every cathode
goes into its own 1.7 kOhm to VDDH, so an inactive cathode sits at VDDH with its slices off. Each
active cathode is judged against its share of its own one-cathode full scale (all 12 slices on
that cathode, points 0 to 3 of the sweep). The `split_accuracy` row allows 1% and is not met at
tt and ff_hot. Every error is positive, and it grows as the share shrinks, because a cathode
with a small share sits near VDDH (0.54 V below it at I0/4) and its cascodes then carry the
impact-ionization current of item 10.

| Split | tt | ss_cold | ff_hot |
|---|---|---|---|
| I0/2 + I0/2 (6 words) | 0.69 to 0.70% | 0.30 to 0.32% | 1.64 to 1.65% |
| I0/3 + 2I0/3 (12) | 1.57 to 1.59% | 0.62 to 0.64% | 3.50 to 3.52% |
| I0/3 x 3 (4) | 1.59 to 1.61% | 0.65 to 0.66% | 3.52 to 3.54% |
| I0/4 + 3I0/4 (12) | 2.28 to 2.32% | 0.89 to 0.93% | 4.92 to 4.95% |
| I0/4 + I0/4 + I0/2 (12) | 2.30 to 2.33% | 0.91 to 0.94% | 4.93 to 4.96% |
| I0/4 x 4 (1) | 2.33% | 0.94% | 4.96% |
| Worst (`split.error_max_pct`) | 2.33% | 0.94% | 4.96% |

Each figure is the largest error of the split's active cathodes, always on its smallest share.
Inactive cathodes carry at most 6 nA (ff_hot). The stacked slice of item 10 shares the drop
between two devices, which took the ionization out of the code ramp, but it has not been run on
this bench.

## Known weaknesses

- VCN at ss_cold is 1.38 V, which leaves 0.24 V for the IB_CN source in bias_gen. V_x follows IB_CN: with 8 to 12 uA it moves between 0.22 and 0.32 V at ss_cold, and the gain changes by under 0.1%.
- The comparator input pair leaves saturation when the inputs are only 0.35 V under VDD at ss_cold (offset 8 mV there). At ss_cold the balance point is 0.59 V under VDD, so the decision is unaffected.
- An off slice cascode has up to VDDH (5.5 V at ff_hot) from gate to drain, which is at the g5v0d10v5 gate-oxide limit.
- R_d is 400 Ohm: 1 Ohm of shared wiring in the VDD or VCAL path is 0.25% of full scale. R_d and R_ref need a star connection to VDD, and the comparator must sense VCAL at the resistor's terminal.
- The mirror gate line has 1.5 times the gate area of 10/1 elements (about 1500 um2, roughly 9 to 13 pF), more than the 10 pF estimate.
- Mismatch spreads the untrimmed gain by 0.8% sigma. The calibration cascodes share the mirror elements, so calibration removes this; the cathode-to-calibration difference is 0.06 to 0.1% at every corner.
