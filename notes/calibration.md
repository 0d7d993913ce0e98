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

The IREF diode and the R_ref copy each sit under an nfet_01v8 10/1 cascode (`Mdiode_cascode`,
`Mcopy_cascode`), and both cascodes share the gate `copy_gate`. That gate is one cascode V_GS
above the drain of `Mdrain_level`, an LVT 20/0.5 diode in weak inversion at 0.25 IREF, so both
mirror drains are held at 0.50 V (ss_cold), 0.45 V (tt) and 0.39 V (ff_hot), within 2 mV of each
other. The IREF pin stays at the diode's V_GS (0.78 to 0.85 V). CMP_EN opens the series switch
`Mcopy_switch` above the copy cascode, which can sit as low as 0.75 V at 1.62 V without taking
the cascode out of saturation.

## Results

The trim steps come from `trim_step`, which sweeps TRIM through all 32 codes with the bias
generator driving one row of 16 unit cells into the mirror reference. Steps are given as a
share of the unit current at TRIM 16. The trip point comes from `cal_path`, which ramps the
current into IOUT of the real output stage in calibration and reads the CAL current where the
comparator output falls. The untrimmed error is the cathode 1 current at TRIM 16 into 1.7 kOhm
from `cal_gain`.

The mismatch rows and the `cal_gain` rows below come from `signoff sim signoff/hostim.toml BENCH
--corner C` (with `--samples 30` for `cal_path`) on commit 92f73e8, which holds the cascoded IREF
diode, and the trip rows again on commit cbe3119 with the same figures. The rows without mismatch
are older and predate the cascoded diode.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Largest trim step, 30 samples, mean + 3 sigma | 1.15% | 1.13% | 1.15% |
| Smallest trim step, 30 samples, mean - 3 sigma | 0.78% | 0.75% | 0.81% |
| Trim step without mismatch | 0.99% | 0.96 to 0.98% | 1.00 to 1.01% |
| Trim range without mismatch | -15.9% to +14.9% | -15.5% to +14.4% | -16.1% to +15.1% |
| Trip against 127.5 x 1.005 IREF, 30 samples, mean | -0.08% | -0.09% | -0.06% |
| Trip, sigma | 0.207% | 0.208% | 0.198% |
| Trip, mean - 3 sigma and mean + 3 sigma | -0.70% and +0.54% | -0.72% and +0.53% | -0.65% and +0.53% |
| Full scale at TRIM 16 into 1.7 kOhm | 1.2720 mA | 1.2518 mA | 1.2889 mA |
| Untrimmed error | -0.23% | -1.82% | +1.09% |
| Cathode 1 against CAL | 0.006% | 0.017% | 0.003% |

Before the cascoded diode (commit fbab90d, the same commands and the ramp of that commit) the trip
read mean -0.06%, sigma 0.212% at tt, mean -0.39%, sigma 0.209% at ss_cold (-1.02% at 3 sigma, item
5) and mean -0.03%, sigma 0.206% at ff_hot. The untrimmed error was -1.11%, -2.61% and -0.11%.

## Trial settling

`cal_settle` runs the first two trials of the search on the whole channel, with CAL, CMP_EN,
RT, CT and TRIM driven through 1 kOhm in the controller's order and timing. The synchroniser
samples CMP 3 clocks after RT and CT rise, the decision loads TRIM 24 two clocks later, and CMP
is sampled again 3 clocks after that. The deck then holds TRIM 24 and TRIM 16 for 10 us each to
give their settled levels. The residue is V(CAL) - V(REF) 1 ns before each sampling edge against
the settled level of its code. The figures below come from `signoff sim signoff/hostim.toml
cal_settle --corner C` at each corner, on commit 92f73e8.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| One trim step at the comparator input | 5.13 mV | 5.51 mV | 4.66 mV |
| Residue of trial 1 (TRIM 16), share of a step | 0.87% | 0.62% | 1.09% |
| Residue of trial 2 (TRIM 24), share of a step | 0.009% | 0.015% | 0.004% |

V(CAL) settles within about 1.5 us of RT and CT rising, and the R_ref copy within about 2.5 us
of CMP_EN rising, so three clocks before each sample keep the residue near a hundredth of a step.
Two clocks would leave about a tenth (notes/controller.md).

## Trim budget

Full scale after trim on cathode 1 is the sum of the terms below. The mismatch terms are mean
plus 3 sigma over 30 samples, at tt for the trim step and the groups and at the worst corner
(ss_cold) for the calibration path. For cathodes 2 to 4 the group term is added to the
calibration path as a root sum square, because the two are independent.

| Term | Source | Budget |
|---|---|---|
| Quantisation, rounded search | half the largest step, `trim_step_max` | 0.57% |
| Trial settling | under 10% of a step at the sampling edge, `cal_trial_settling` | 0.10% |
| Calibration path (comparator offset, R_ref to R_d ratio, IREF copy) | `cal_path_mismatch` | 0.72% |
| Cathode 1 against CAL | `cal_vs_cathode`, every corner | 0.10% |
| Cathode 1 total | | 1.49% |
| Groups, root sum square with the calibration path | `group_match` at its 0.9% limit | +0.43% |
| Any cathode total | | 1.92% |

## Design failures met

1. **Uneven trim steps.** Bits 0 and 1 were four and two units in series. A series stack of
   long devices in moderate inversion does not divide the current by its length, so bit 0 gave
   0.91 to 0.93% and every fourth step 1.16 to 1.21%, up to 1.36% with mismatch. Fix: a 1%
   reference (16 units fed with 0.16 IREF) and every bit from parallel units on its gate.
2. **IREF copy near weak inversion.** The 2/10 units ran at a gm/I of about 20 /V, so the
   25-unit copy matched the 25-unit diode to 0.28% sigma. Fix: 1/20 units at the same area,
   0.55% sigma per unit against 0.92%, and a copy sigma near 0.15%. The gate voltage rises from
   0.66 to 0.82 V, and the copy cascode's replica follows it, so the copy still sees the
   diode's drain voltage. At 1.62 V that left the copy no headroom (item 5).
3. **Trim feed starved at ss_cold.** A 2/8 PMOS turn-around pair needed 1.45 V at 1.6 uA,
   which left 0.17 V on the feed units and shrank every step to 0.87%. Fix: a 4/2 pair; the
   steps are 0.96 to 0.98% at ss_cold.
4. **Slow trip sweep.** A DC sweep of the IOUT current through the output stage needed gmin
   stepping at every point (about 3 minutes a run). Fix: a 200 us current ramp in a transient,
   whose trip lies within 0.001% of the DC sweep's.
5. **IREF copy out of headroom at 1.62 V.** The copy cascode's gate was a replica of the IREF
   diode (six 1/20 units) plus a cascode V_GS, 1.57 V at ss_cold, because the copy had to sit
   at the diode's drain, which is its gate (0.845 V). On a 1.62 V supply `Mcopy_bias` kept
   47 mV against a V_DSAT of 159 mV and gave the gate 1.28 uA instead of 2.5 uA, the cascode
   was in triode (46 mV against 119 mV), and the series switch, 15 mV under its threshold,
   held its source at 0.755 V. The copy sat at 0.709 V against 0.845 V, IRC was 10.015 uA
   instead of 10.05 uA, and the trip read -0.36% without mismatch and -1.02% at 3 sigma over
   30 samples at ss_cold, outside 0.9%, while the row ran at tt alone. An LVT cascode and
   replica, tried first, still put the gate at 1.53 V. Fix: the IREF diode has its own
   cascode on the copy's gate, and the gate is one cascode V_GS above an LVT 20/0.5 diode, so
   both drains sit near 0.45 V. At ss_cold the gate is at 1.29 V, `Mcopy_bias` keeps 334 mV
   against 159 mV, the copy cascode 258 mV against 93 mV, the copy sits 0.9 mV from the
   diode's drain and IRC is 10.044 uA (-0.06% without mismatch). These operating points were
   printed from a copy of the `cal_path` deck without mismatch and are not committed. The row
   now runs at every corner.
6. **Trip ramp too short for a low mirror gain.** With the trip centred, one ss_cold sample,
   whose output stage gain was 1.3% low, never tripped on the ramp of 156.8 to 162.4 uA, and
   the row failed for lack of a value. Fix: the ramp runs from 155 to 166 uA in the same
   200 us. The doubled slope reads every one of 30 tt samples 0.007% higher.
7. **Trim stated over the full ranges.** The README and the datasheet said that the power-up trim
   brings full scale within 2% of 1.275 mA, with no condition. The controller calibrates only on a
   rising EN or a reset release with EN high, so the code found at power-up stays while VDD and
   temperature move, and full scale follows them, mostly through VDD in the bias generator and the
   unit array. Every bench calibrates and measures at one corner, so none showed it; whole-channel
   operating points calibrated at one end of the ranges and run at the other, outside the committed
   benches, did. Fix: both documents say that the 2% holds at the VDD and temperature of the last
   calibration, and the datasheet tells the host to raise EN again after either changes.

## Open points

- The base units see V(VBP) as drain voltage, 0.32 V at ss_cold, against 0.50 V on the IREF
  diode. The untrimmed error is -1.8% there and +1.1% at ff_hot, well inside the trim range.
- At ss, 0 C, 1.62 V with low resistors (a crossing outside the three corners) the trip reads
  -0.83% and +0.47% at 3 sigma over 30 samples (mean -0.18%), because the drop on R_ref is only
  0.44 V there and the comparator's systematic offset weighs more. Before the cascoded diode it
  read -1.10% there. This was a run of an uncommitted configuration with the extra corner, on
  commit cbe3119, and no row holds the crossing.
- Against the previous bias generator, without mismatch, IB_CN and IB_CMP moved by -0.1 to
  -0.5%, VBPC by under 6 mV and V(REF) by under 1.3 mV at the three corners. That comparison
  was a one-off operating point outside the benches.
