# Output stage and calibration path

## Structure

- `output_ref`: three nfet_01v8 21/1.4 reference elements under one nfet_g5v0d10v5 90/1 cascode. The mirror gate line is the IOUT node itself. VCN comes from IB_CN through a g5v0d10v5 replica diode (5.65/1, the reference cascode's current density at 10 uA) stacked on a long nfet_01v8 in triode (1/4, gate on VCN), which sets V_x. Two nfet_01v8 30/20 gate capacitors (about 10 pF) hold VCN.
- `output_slice`: two separate 21/1.4 mirror elements (never one device of twice the width), a g5v0d10v5 60/1 cascode, a g5v0d10v5 30/1 stack device between the cascode's drain (MID) and the cathode with its gate on VSTACK, a pfet_g5v0d10v5 0.42/20 hold source from VSTACK into MID with its gate on VHOLD, and a gate switch: a local inverter of EN, then a PMOS from VCN and an NMOS to ground, both driven by the inverted enable.
- `cal_cascode`: the same cascode, stack device and gate switch without mirror elements or hold source, on a group 1 slice's drain.
- `stack_bias`: one for the output stage. A res_high_po strip of 0.35 x 714 um from VDDH to VSTACK, a pfet_g5v0d10v5 100/10 diode from VSTACK to VHOLD, and two strips of 0.35 x 500 um from VHOLD to ground put VSTACK near 2/3 VDDH (3.04 V at ss_cold, 3.31 V at tt, 3.55 V at ff_hot) with about 2.4 uA from 5 V. The diode's VSG sets the 48 hold sources. A g5v0d10v5 20/20 gate capacitor (1.2 pF) holds VSTACK.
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

10. **Cathode current bows at low codes.** With cathode 1 loaded through 1.7 kOhm to VDDH, as at the start of a pulse, the cathode stays near VDDH at low codes, and each slice cascode (nfet_g5v0d10v5 60/1) then has about 4.5 V from drain to source while it runs in weak inversion. The model's impact-ionization current, which flows from the drain into the substrate, adds to the cathode current. At tt with 5 uA into the mirror it is 5.6% of a slice's drain current at 4.55 V, 0.6% at 4 V and 0.04% at 3 V. At full scale the cathode sits at 2.8 V, so the gain falls from 8.41 at code 1 to 8.01 at code 255, and the one-circuit ramp shows an INL of 1.28 LSB at tt (peak near code 64, DNL 0.06 LSB). At ff_hot with VDD at 1.62 V (VDDH 5.5 V) the ramp gives steps of 5.66 uA at code 1, 5.34 uA at code 16 and 4.96 uA at full scale, code 128 lies 0.73% of full scale above the line, and the INL is 2.95 LSB (DNL 0.14 LSB). This is the bow that the whole channel's code walk showed at that crossing (5.37 uA near code 16, code 128 0.91% high), and the `inl_fast_low_supply` row keeps the case. Cascodes of 120/2 (same current density) only lower the share at 5 V from 5.0% to 4.4%. The drop is now shared by a second g5v0d10v5 device in each slice (item 12).
   A first stacked slice, with a 30/1 stack device and its gate at 2/3 VDDH from three res_high_po strips of 0.35 x 714 um and a 20/20 gate capacitor, brought the one-run INL to 0.13 LSB at tt and 0.12 LSB at ff_hot with VDD at 1.62 V. It left the node between the two devices of an off slice to leakage, and two tt mismatch samples of the ramp then needed 48,271 and 55,798 Newton iterations against 20,018 and 26,795 for the single cascode. It was not merged in that form.
11. **Overshoot at the pulse edge.** Whole-channel runs before the unit cells' switch low level was tied to VSS showed 4.3 to 5.8% of overshoot at the pulse start and ringing for over a microsecond. In `fast_edge` at ss_cold, from 1 us after the release, VBP stays within 2.1 mV of its final value, VBPC within 18.4 mV and a unit cell's switch node within 0.74 mV (the printed `edge_bias` rows, clean-clone run of commit 461234e), and the step overshoots by 1.9% and stays within 2.5% from 0.29 us on. The output stage alone, fed by an ideal current step, overshoots by 1.1%: V(VCN) dips by 180 mV when the 12 cascode gates take their charge, and the slice drains X sit 1.5 mV above the reference's XR until VCN recovers. The `edge_in_band` and `edge_overshoot` rows keep this.

12. **Slice cascodes in weak inversion near VDDH.** The cause is the impact ionization of item 10. Each slice now shares the drop between two g5v0d10v5 devices: the 60/1 cascode, and a 30/1 stack device between the cascode's drain (MID) and the cathode, whose gate sits on VSTACK near 2/3 VDDH. The calibration cascodes have the same stack device, so V_x and the cascode's drain voltage at calibration stay close to a slice's, and cal_vs_cathode falls to 0.003% at ff_hot. At full scale the cathode can fall to 0.66 V (tt) or 0.62 V (ss_cold) before the current drops by 0.1%, because the stack device then goes into triode and the cascode holds the current, so the stack costs no compliance.
   In an off slice the cascode's gate is grounded, so MID would be set only by the off cascode's leakage against the stack device's. Each slice therefore has a hold source, a pfet_g5v0d10v5 0.42/20 from VSTACK into MID, whose gate is on VHOLD, the drain of the 100/10 diode in `stack_bias`. In an off slice the hold source is in triode and holds MID within 3 mV of VSTACK, so the stack device has no gate drive and an inactive cathode near VDDH draws 60 pA (tt) to 114 pA (ff_hot) in all. In an on slice the hold source stays saturated and its current reaches the cascode in place of cathode current: 14 to 16 nA per slice at code 1 and 18 to 19 nA at full scale over the three corners, 0.04 LSB for the 12 slices, of which under 0.01 LSB depends on the code. A resistor from VSTACK to MID would give a loss that follows the stack device's V_GS and therefore the code, and a pull-down to ground would let the stack device conduct from an inactive cathode.
   The table gives the drain-source voltage of each device at its worst case, from the output stage alone with the mirror input driven at each code and cathode 1 through 1.7 kOhm to VDDH. Every worst case is at ff_hot with VDDH at 5.5 V. The mirror elements keep their 0.3 V.

| Device | Worst case | V_DS |
|---|---|---|
| Stack device, on | code 5 | 3.15 V |
| Cascode, on | code 1 | 1.76 V |
| Hold source, on | code 255 | 1.29 V (source to drain) |
| Stack device, off | cathode at VDDH | 1.95 V |
| Cascode, off | gate grounded, no current | 3.55 V |

   The one-run ramp (`dac_ramp`) gives the following figures. The tt run is mismatch sample 1, and the ff_hot run with VDD at 1.62 V is the `inl_fast_low_supply` row.

| Run | Smallest step | DNL | INL |
|---|---|---|---|
| tt sample 1, single cascode | 0.956 LSB | 0.076 LSB | 1.27 LSB |
| tt sample 1, stacked slice | 0.958 LSB | 0.048 LSB | 0.26 LSB |
| ff_hot at 1.62 V, single cascode | 0.976 LSB | 0.141 LSB | 3.09 LSB |
| ff_hot at 1.62 V, stacked slice | 0.999 LSB | 0.020 LSB | 0.10 LSB |

   The stack makes the code sweep slower, most of all at tt. The table gives ngspice's Newton iterations for the whole ramp (`rusage`), with the analysis time of the tt sample 1 runs.

| Run | Single cascode | Stacked slice |
|---|---|---|
| tt sample 1 | 20,018 (174 s) | 43,734 (404 s) |
| tt sample 2 | 26,795 | 53,386 |
| ss_cold sample 1 | 7,981 | 8,258 |
| ss_cold sample 2 | 6,334 | 8,180 |
| ff_hot sample 1 | 30,668 | 47,580 |
| ff_hot sample 2 | 28,435 | 43,077 |
| ff_hot at 1.62 V | 13,390 | 15,885 |

   The hold source does not bring the tt sweep back to its old cost, and the first build of item 10, with MID left to leakage, was about as slow. With tt sample 1, a 1 MOhm resistor from VSTACK to each MID in place of the hold source took 42,119 iterations, a 100 MOhm resistor 30,470, and ideal sources for VSTACK and VHOLD more than the hold source (the run was stopped after 52 codes had needed gmin stepping, against 44 in the whole ramp with the hold source and 17 with the single cascode). How firmly MID is held therefore does not decide the count. The continuation from one code to the next fails more often with the stack, and every failed code is solved afresh with gmin stepping. Scaled by these counts, the 30 runs of `dac_ramp` take about 70% longer and the sign-off's runs about 40% longer, which adds to `ci_time` in `signoff/pending`.

13. **Groups matched only just.** With the stack in, `group_match` read 1.02% at 3 sigma over
   30 samples at tt against its 0.9%, where the single cascode had read 0.84%. Without mismatch
   the groups still differ by 0.021%, and the per-cathode error's sigma went from 0.29% to 0.32%,
   within what 30 samples can tell, so the stack changed the draw more than the design. The groups
   had no margin either way: each cathode's full scale rests on 24 mirror elements of 15 um2, and
   the worst of three cathodes at mean plus 3 sigma sits near 0.9% for a sigma of 0.3%.
   Fix: every mirror and reference element is 21/1.4 instead of 15/1. W/L, and so V_GS and gm/Id,
   stay as they were, and the area doubles, so the sigma falls by about 1.4. `group_match` reads
   0.72% at tt, `cal_path_mismatch` -0.70%, `split_accuracy` 0.26% at ss_cold, `fast_edge`
   0.292 us at ss_cold, `loop_peaking` 0.037 dB at worst, and the loop's bandwidth falls from about
   30 to 14 MHz (one `signoff sim` run of each). The mirror gate line's capacitance about doubles.

14. **Low codes took microseconds to turn on.** Between pulses the controller used to clear the
   row and column lines, so the mirror gate line (99 elements of 29.4 um2 and the array's 1.08 pF)
   sat near ground and had to charge from the code's few unit currents at each pulse start. The
   review measured 6.0 us at code 1, 1.75 us at code 4 and 0.51 us at code 16 into the 2.5% band at
   ss_cold, on the output stage with half today's gate area and no array. Fix, in two parts:
   - The controller now holds the lines at CODE whenever it is enabled and calibrated, so the
     code's units feed the mirror reference between pulses with every group off. No cathode
     current flows, and no power is added, because an idle unit draws the same current into
     DUMP. A pulse then switches only the cascode gates.
   - With the line settled, the cascode turn-on still kicked it. The drains X of the 24 mirror
     elements of a group rise by about 0.4 V in 20 ns as the cascodes turn on, and their
     gate-drain charge lifted the line by 8.7 mV at code 1 (ss_cold). That is 27% too much current,
     which the reference diode removed with a time constant of about 1.3 us, so code 1 entered
     the band only 1.93 us after the release. A filtered gate for the reference cascode, so that
     its XR would not follow the 140 mV dip of VCN, left the kick unchanged. Each slice now has
     a cap_mim_m3_1 of 1.7 x 1.7 um (about 8.4 fF at ss_cold) from MG to the slice's inverted
     enable, which falls as X rises and takes the charge back. At ss_cold, ideal capacitors of
     10 and 20 fF, nfet_01v8 devices of 8 to 20 um with drain and source on the inverted enable,
     and MIM capacitors of 1.5, 1.7 and 2.0 um were tried. Code 1 then enters the band 0.83 us
     (1.5 um, too little), 0.27 us (1.7 um) and 1.0 us (2.0 um, too much) after the release.
     The nfet of 16 um did as well as the 1.7 um capacitor, but with it the DC operating point of
     `split` at ff_hot and of one `group_match` sample at tt failed in the clean-clone run of
     commit b596db3, after gmin stepping, source stepping and the transient operating point.
     Without it, or with the capacitor, both converge. A capacitor has no DC path at all.
   The row `low_code_edge` steps codes 1, 4 and 16 on the whole channel with the extracted array,
   the lines loaded at the operating point and group 1 released into 1.7 kOhm and 2 uF. The
   current stays in the band from 0.27 us (code 1), 0.07 us (code 4) and 0.10 us (code 16) after
   the release at ss_cold (one `signoff sim` run with the 1.7 um capacitor). `fast_edge` still
   releases the lines and the groups together, the harder case. The post refuses a run whose mirror input does not end within
   2 mV of where it started, because the bench rests on the operating point being the settled
   idle state. An nfet canceller of 20 um once gave a false operating point at code 16 (the line
   at 0.512 V instead of 0.599 V, after dynamic gmin stepping failed).
   `benches/code_load.sp`, which is not in CI, writes code 1 over code 0 and over code 255 with
   every group off and releases group 1 20 us later. At ss_cold both stay in the band from
   0.258 us after the release, as from a settled line, and the mirror input sits within 0.1 mV of
   its final value at the release (one `signoff sim` run through a configuration that adds the
   deck to `signoff/hostim.toml`, on commit d6ae955). From code 0 the line needs about 10 us to
   come within 0.5 mV, and from code 255 about 4 us.

## Unit array at the mirror input

At code 255 and TRIM 16 the extracted unit array drives IOUT as a current source of 241 to
693 MOhm in parallel with about 1.05 pF. `benches/array_out.sp` holds IOUT at its operating point
with the output stage (group 1 on cathode 1 into 1.7 kOhm to VDDH), feeds the array from the
real bias generator, injects a small-signal current into IOUT and divides the array's current,
taken in a 0 V probe at its pin, by the pin's voltage. It takes the gate load of VBP and VBPC
in the same way, with the small signal in a 0 V probe between the bias generator and the array.
The deck is no sign-off row. It was run through `signoff sim` with an uncommitted configuration
that includes `signoff/hostim.toml` and adds it as a bench, so the array is its extraction. The
figures below come from that run, before the stacked slice and the 21/1.4 mirror elements, with
resistors standing for the calibration load and the comparator's bias. The deck now holds the
real calibration load and comparator, and has not been run again since.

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
- An off slice cascode has VSTACK (3.55 V at ff_hot) from gate to drain, and the stack device has at most VDDH - VSTACK (1.95 V) from gate to drain.
- An inactive cathode pulled below about VSTACK - 1 V takes the hold current of its 12 slices, because the stack devices then conduct towards the cathode: 0.18 uA at tt and ff_hot with the cathode at 2 V, as `steering` holds cathodes 3 and 4. A cathode that carried the last pulse sits at most 0.64 V under the anode (1.275 uC on 2 uF).
- R_d is 400 Ohm: 1 Ohm of shared wiring in the VDD or VCAL path is 0.25% of full scale. R_d and R_ref need a star connection to VDD, and the comparator must sense VCAL at the resistor's terminal.
- The turn-on canceller of each slice is a MIM capacitor, which does not track the mirror elements' gate-drain charge over process. With the 1.7 um capacitor, code 1 enters its band 0.23 us after the release at tt and 1.40 us at ff_hot, where the capacitors are low and the kick is undercompensated, and code 4 in 0.41 and 0.61 us (one `signoff sim` run of `low_code_edge` at each corner). The row holds ss_cold only.
- The mirror gate line carries 99 elements of 29.4 um2 (about 2900 um2, roughly 20 to 25 pF). Loaded from ground at code 1 it needs some tens of microseconds, so a pulse at a low code starts in time only when CODE was written that long before STIM.
- Mismatch spreads the untrimmed gain by 0.8% sigma. The calibration cascodes share the mirror elements, so calibration removes this; the cathode-to-calibration difference is under 0.1% at every corner (0.003% at ff_hot).
