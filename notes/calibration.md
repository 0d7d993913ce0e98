# Calibration path

## Trim DAC

The unit current follows the current that the NMOS trim mirror pulls out of the PMOS reference
diode in `bias_gen`. Every NMOS device on the IREF gate is the same unit, nfet_01v8 W/L = 1/20,
which carries 0.4 uA (4% of IREF) at about 0.82 V of gate voltage (tt).

| Branch | Units | Share of IREF |
|---|---|---|
| IREF diode (`Mreference`) | 25 on the IREF gate | 1.00 |
| Base (`Mtrim_base`) | 21 on the IREF gate | 0.84 |
| Trim feed (`Mtrim_feed`) | 4 on the IREF gate, turned by a PMOS 1:1 pair | 0.16 |
| Trim diode (`Mtrim_diode`) | 16 on the trim gate | 0.16 |
| TRIM0 to TRIM4 (`Mtrim_bit0` to `Mtrim_bit4`) | 1, 2, 4, 8 and 16 on the trim gate | 0.01 to 0.16 |
| R_ref copy (`Mcopy`) | 25 on the IREF gate | 1.00 |
| Half step (`Mhalf_step`) | 8 in series on the IREF gate, while CMP_EN is high | about 0.005 |

Each trim bit is built from parallel units of one 1% reference, so the binary ratios rest on
unit matching alone. The feed and the PMOS turn-around pair set the size of every step alike
and cannot make one step larger than the others. The range is 0.84 to 1.15 IREF in 32 codes.

## Results

The trim steps come from `trim_step`, which sweeps TRIM through all 32 codes with the bias
generator driving one row of 16 unit cells into the mirror reference. Steps are given as a
share of the unit current at TRIM 16. The trip point comes from `cal_path`, which ramps the
current into IOUT of the real output stage in calibration and reads the CAL current where the
comparator output falls. The untrimmed error is the cathode 1 current at TRIM 16 into 1.7 kOhm
from `cal_gain`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Largest trim step, 30 samples, mean + 3 sigma | 1.15% | | |
| Smallest trim step, 30 samples, mean - 3 sigma | 0.77% | | |
| Trim step without mismatch | 0.99% | 0.96 to 0.98% | 1.00 to 1.01% |
| Trim range without mismatch | -15.9% to +14.9% | -15.5% to +14.4% | -16.1% to +15.1% |
| Trip against 127.5 x 1.005 IREF, 30 samples | mean -0.07%, sigma 0.185% | | |
| Full scale at TRIM 16 into 1.7 kOhm | 1.2672 mA | 1.2480 mA | 1.2800 mA |
| Untrimmed error | -0.61% | -2.12% | +0.39% |
| Cathode 1 against CAL | 0.063% | 0.061% | 0.096% |

## Trial settling

`cal_settle` runs the first two trials of the search on the whole channel, with CAL, CMP_EN,
RT, CT and TRIM driven through 1 kOhm in the controller's order and timing. The synchroniser
samples CMP 3 clocks after RT and CT rise, the decision loads TRIM 24 two clocks later, and CMP
is sampled again 3 clocks after that. The deck then holds TRIM 24 and TRIM 16 for 10 us each to
give their settled levels. The residue is V(CAL) - V(REF) 1 ns before each sampling edge against
the settled level of its code. The figures below come from `signoff sim signoff/hostim.toml
cal_settle` at each corner, on the commit that moved the sampling to 3 clocks.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| One trim step at the comparator input | 5.09 mV | 5.47 mV | 4.61 mV |
| Residue of trial 1 (TRIM 16), share of a step | 0.92% | 0.86% | 1.16% |
| Residue of trial 2 (TRIM 24), share of a step | 0.013% | 0.011% | 0.020% |

V(CAL) settles within about 1.5 us of RT and CT rising, and the R_ref copy within about 2.5 us
of CMP_EN rising, so three clocks before each sample keep the residue near a hundredth of a step.
Two clocks would leave about a tenth (notes/controller.md).

## Trim budget

Full scale after trim on cathode 1 is the sum of the terms below. The mismatch terms are mean
plus 3 sigma over 30 samples at tt. For cathodes 2 to 4 the group term is added to the
calibration path as a root sum square, because the two are independent.

| Term | Source | Budget |
|---|---|---|
| Quantisation, rounded search | half the largest step, `trim_step_max` | 0.57% |
| Trial settling | under 10% of a step at the sampling edge, `cal_trial_settling` | 0.10% |
| Calibration path (comparator offset, R_ref to R_d ratio, IREF copy) | `cal_path_mismatch` | 0.63% |
| Cathode 1 against CAL | `cal_vs_cathode`, every corner | 0.10% |
| Cathode 1 total | | 1.40% |
| Groups, root sum square with the calibration path | `group_match` at its 0.9% limit | +0.47% |
| Any cathode total | | 1.87% |

## Design failures met

1. **Uneven trim steps.** Bits 0 and 1 were four and two units in series. A series stack of
   long devices in moderate inversion does not divide the current by its length, so bit 0 gave
   0.91 to 0.93% and every fourth step 1.16 to 1.21%, up to 1.36% with mismatch. Fix: a 1%
   reference (16 units fed with 0.16 IREF) and every bit from parallel units on its gate.
2. **IREF copy near weak inversion.** The 2/10 units ran at a gm/I of about 20 /V, so the
   25-unit copy matched the 25-unit diode to 0.28% sigma. Fix: 1/20 units at the same area,
   0.55% sigma per unit against 0.92%, and a copy sigma near 0.15%. The gate voltage rises from
   0.66 to 0.82 V, and the copy cascode's replica follows it, so the copy still sees the
   diode's drain voltage.
3. **Trim feed starved at ss_cold.** A 2/8 PMOS turn-around pair needed 1.45 V at 1.6 uA,
   which left 0.17 V on the feed units and shrank every step to 0.87%. Fix: a 4/2 pair; the
   steps are 0.96 to 0.98% at ss_cold.
4. **Slow trip sweep.** A DC sweep of the IOUT current through the output stage needed gmin
   stepping at every point (about 3 minutes a run). Fix: a 200 us current ramp in a transient,
   whose trip lies within 0.001% of the DC sweep's.

## Open points

- The base units see V(VBP) as drain voltage, which is 0.32 V at ss_cold. The untrimmed error
  there is -2.1%, well inside the trim range.
- Against the previous bias generator, without mismatch, IB_CN and IB_CMP moved by -0.1 to
  -0.5%, VBPC by under 6 mV and V(REF) by under 1.3 mV at the three corners. That comparison
  was a one-off operating point outside the benches.
