# Whole-channel simulation

## Design failures met

1. **Runs killed for memory.** Every sky130 MOSFET instance costs about 0.85 MB in ngspice, because
   the kit's device subcircuits carry their binned model cards. The channel has about 3,700
   devices, so one run takes 3.1 GB, and ten mismatch samples at once were killed by the kernel.
   Fix: `make test` gives signoff as many jobs as free memory allows at 3.5 GB each, six on an
   8-core machine with 24 GB. With the stacked slices a whole-channel run peaks at 4.1 million kB
   resident, and six of them left no memory free in the clean-clone run of commit fde6232, so
   each job now gets 4.3 million kB, five on the same machine.
2. **Electrode capacitor charged to VDDH in the first operating point.** In the whole-channel
   bench the controller's outputs are all low at time zero, so every leg was open and the
   cathode floated to ground in the DC solution. The 2 uF capacitor then started with about
   5 V on it, and the transient crawled through its discharge. Fix: the bench sets the
   electrode's initial condition, discharged, as it is at power-on with a leg closed.
3. **XSPICE lowers the truncation tolerance.** With d_cosim in the deck ngspice sets trtol to 1,
   which multiplied the time points. Fix: `set xtrtol=7` in the channel deck, the default.
   With the two fixes, 20 us of the channel took 115 s instead of more than 15 minutes.
4. **The code sweep stalled at the mirror input.** A DC sweep of the code with the array driving
   the output-stage reference took about 430 Newton iterations a code, with gmin stepping at most
   codes, and did not finish in 30 minutes. The first cut held IOUT at 0.75 V with a source and
   swept the output stage on its own, which put two ideal sources between the blocks. Cause: in
   the HSPICE-compatible mode a DC sweep point that misses convergence within `itl2` (50)
   iterations is solved again from scratch with gmin stepping, and with the mirror attached a code
   that flips a line buffer and its cells needs 100 to 200 iterations. Fix: `dac_ramp` is now one
   circuit (array into the real mirror input, cathode 1 through 1.7 kOhm to VDDH). One static
   XSPICE instance puts the sweep on ngspice's event-driven path, which starts each code from the
   last solution. The ramp then takes 31,528 iterations at tt (448 s of analysis, 14 ms an
   iteration), with gmin stepping at about 30 codes. Raising `itl2` to 400 helps the first 48
   codes (8,971 iterations against 13,625) but costs more over the whole ramp (36,490). Sweeping
   from code 255 down to 0 gives the same currents (within 0.4 nA) in 17,583 iterations (261 s),
   so the deck sweeps downwards.
5. **ngspice's `>=` in a B-source.** `floor(x) >= 15 ? 1 : 0` gave 0 with floor(x) equal to 15, while
   the same test against 14 worked, so row line 15 never rose in the code sweep and codes 240 to
   255 came out 16 units short. Fix: the benches compare against half-integers
   (`floor(x) > 14.5`).
6. **Corner runs much slower than typical.** The code sweep took 422 s at tt, 511 s at ss_cold
   and up to 1215 s at ff_hot, where most points needed gmin stepping, and the whole channel took
   786 s at tt against 2150 s and 2550 s at the corners. `bypass=1`, which skips device
   evaluation where the terminal voltages have not moved, is set in the transient decks
   (`channel`, `fast_edge`, `idle`) and in `dac_ramp` (see 7). It brought the channel to 761 s at tt (8,156 time points, 33,481 iterations)
   and 1,882 s at ss_cold (9,962 time points, 1,875 rejected, 120,896 iterations) with the same
   figures. At ss_cold each time point of the pulse takes about 12 Newton iterations against 4 at
   tt, and the step is cut back by truncation error each time it reaches 40 to 70 ns while the
   cathode current is flat and V(REF) moves by 0.4 mV, which is the size of the Newton tolerance
   (reltol times 1.62 V). The node that sets this is not found yet. Each clock edge costs 25 to 27
   time points in every phase, set by the PULSE corners and the doubling of the step back to
   200 ns; moving the pin bridges' delay from 1 ns to 0.5 ns changed no count (957 against 958
   points over the first 12 us). A stepped transient ramp was tried in place of the DC sweep and rejected: it
   took 10,559 iterations and 594 rejected time points for 48 codes, and the mirror input slews
   for several microseconds from code 0 to code 3 (0.625 uA into about 11 pF).
7. **Device bypass converged to false points in DC sweeps.** With `bypass=1` for every
   simulation, 5 of the first 9 tt samples of `dac_ramp` in a whole sign-off run had one code
   (code 63 in sample 2) at 2.57 mA with the mirror input at 1.78 V, and the trim sweep had one
   code at 1.5 mA with VBP near ground at two crossings. A fresh operating point at the same code,
   or the sweep without bypass, gave the right value. Without bypass the ramp costs about 1.6
   times as much (ss_cold sample 1: 8,421 iterations in 292 s against 7,981 in 180 s), which the
   sign-off cannot afford. Fix: bypass is off in the configuration and on in the decks that use it.
   `dac_ramp` sweeps with it, finds every step under a quarter or over four times the mean step,
   and sweeps that stretch of codes again without bypass; the post script takes those codes from
   the second sweep and prints how many it took (`resolved_codes`). `trim_step` runs without it.

8. **The code sweep does not continue from the last code.** In a DC sweep with the event path,
   ngspice first runs Newton from the last solution (at most `itl2` iterations) and otherwise
   solves the code afresh. On the whole channel that first attempt almost never converges: a
   sweep whose code moves by a tenth, so that no line changes, still solved every point afresh
   with gmin stepping. Each part re-converges on its own, but slowly: per unchanged point the
   array with IOUT held by a source took 14 iterations, the output stage fed from a current source
   18 (8.5 without the comparator), and small test circuits 2 for one transistor, 4.5 for a CMOS
   gate at the rails, 7 for a node between two off PMOS and 21 for the disabled comparator,
   whose first-stage and second-stage source nodes float. Together they exceed `itl2`, so every
   code costs a failed attempt and a fresh solve (about 120 iterations). Shunts from every node
   to ground (`rshunt` from 1 TOhm to 1 GOhm) did not help; 10 MOhm did, but moved the cathode
   current. `itl2` of 20 to 30 saved 13% over 32 high codes but 4% over a whole ramp, and a
   transient staircase took longer than the sweep for 20 codes. Clamping the disabled
   comparator's first-stage nodes to VDD changed nothing (4,011 iterations over 32 codes against
   3,973), nor did VDDH at 4.5 V or 4 V at tt, although the ss_cold ramps take about a third of the
   tt ramps' iterations. The deck is left as it was.
9. **Shorter records.** The whole-channel run now releases reset at 2 us and EN at 4 us, starts the
   pulse at 36 us and walks the codes every 5 us, 89 us in all instead of 131 us. At tt that is
   5,755 accepted time points and 20,649 iterations against 8,170 and 28,134 (with the pulse at
   34 us), and the figures moved by at most 0.01% of full scale. With the synchronisers the
   calibration takes 28.5 us, so READY rises at 32.5 us, ahead of STIM. `cal_settle` lets its step grow to 100 ns instead of
   10 ns in the holds (143 s against 400 s at tt); with the first cut's sampling 4 clocks after
   each change its trial residue read 0.16% of a trim step against 0.08% before, both well under
   the Newton tolerance of about 0.2 mV. The synchronised controller samples after 3 clocks, where
   the residue is 0.86 to 1.16% of a step (notes/calibration.md).

10. **No block or condition carries the sweep's cost.** The code sweep was split to find where the
   iterations go, each split over codes 130 down to 90 from the tt sample 1 deck of the run of commit
   cf6589c (one thread). The whole channel took 5,168 iterations there. With the comparator's body
   removed it took 4,920, without the level shifters and discharge legs 4,598, and without the
   calibration load 4,691, so none of them holds the failed continuations. The corner's conditions
   do not explain the gap to ss_cold (1,555 iterations over the same codes) one at a time either: tt
   at 0 C took 9,904, tt at 1.62 V and 4.5 V 4,063, and ss models at 27 C with 1.8 V and 5 V 5,164.
   Over codes 255 to 216 tt and ss_cold cost about the same (2,682 and 3,073), over codes 40 to 0 tt
   took 4,222 against 1,718. The cost sits in the array, bias and mirror core and changes with the
   operating point in no simple way, so it is left as it is, and the sign-off time stays unmet.

11. **The continuation fails on an unchanged circuit.** Sweeping a source that is connected to
   nothing but its own resistor, with the code held at 130, still solved every point afresh with
   gmin stepping at tt, also with `itl2` at 500 and with bypass off. So the cost is not in what a
   code changes. The bias generator with the array into a held IOUT re-converged at once (90
   iterations for six points, the first operating point included), and so did the bias generator
   with the output stage, the calibration load and the comparator fed from a current source (143).
   The bias generator, array and output stage together did not (3,503 iterations for three
   points), nor with `abstol` at 1e-10, `vntol` at 1e-5 or `gmin` at 1e-10. Two solutions of the same
   point agree to 1e-14 V except on the cells' decoder nodes between three off PMOS devices
   (`pull`), which differ by up to 1 uV and are set by leakage alone. Small circuits of each device
   kind re-converge in two iterations a point with the event path, against five in the
   HSPICE-compatible mode without it, where every point runs the whole operating-point search.

12. **The cathode rows loaded the whole channel.** `steering` and `group_match` instantiated the
   channel (array, bias generator, output stage, calibration load, comparator and discharge), so
   each run spent most of its time loading the extracted array. Their 60 runs a sign-off took
   about 89 minutes of run time in the run of commit 98588e2, although the figures only compare
   cathodes fed from one mirror input.
   Fix: both decks now hold the bias generator and the output stage, with the calibration load
   and the disabled comparator as the bias generator's load. IOUT is fed by 159.375 uA in
   parallel with the array's measured 241 MOhm and 1.08 pF, VBP and VBPC carry the array's
   measured gate load (notes/output.md, "Unit array at the mirror input"), and the cathodes are
   held as before. Without mismatch the figures agree with the channel decks' to
   within 0.0005 points at every corner: `steering` reads 0.00349%, 0.00365% and 0.00320% against
   0.00347%, 0.00361% and 0.00320% at tt, ss_cold and ff_hot, `group_match` 0.0209%, 0.0221% and
   0.0192% against 0.0208%, 0.0216% and 0.0192%. The cathode currents now sit at the trimmed full
   scale instead of TRIM 16's (1.2714 mA against 1.2613 mA on cathode 1 at tt). The mismatch
   samples draw differently from the channel's, as the netlists differ: `steering` reads at most
   0.287%, 0.300% and 0.266% over 10 samples (tt, ss_cold, ff_hot; 4% allowed) and `group_match`
   0.841% at 3 sigma over 30 samples (0.9% allowed), each from one `signoff sim` run. `split` and
   `discharge` are built the same way. The discharge steps read about 0.8% higher than on the
   channel deck (98.7, 106.9 and 106.9 uA against 97.9, 106.1 and 106.0 uA at tt), because the
   pulse is now the trimmed full scale instead of TRIM 16's, and the deck's ngspice time fell from
   113 s to 6.4 s.

   | Deck | Channel deck, no mismatch | Block deck, mean of the samples |
   |---|---|---|
   | `steering` tt, ss_cold, ff_hot | 26.8 s, 28.4 s, 20.7 s | 1.37 s, 1.46 s, 1.35 s |
   | `group_match` tt, ss_cold, ff_hot | 46.0 s, 56.0 s, 38.4 s | 1.48 s (tt, 30 samples) |
   | `split` tt, ss_cold, ff_hot | | 4.9 s, 3.7 s, 5.4 s |

   The times are ngspice's own elapsed time (`rusage`), loading included, with up to three runs
   at a time. The channel decks were run once at each corner with `rusage` added for this. The
   README's times (69 s and 108 s at tt) come from a loaded host with six runs at a time.

13. **Each code starts from a device state two or three codes old.** In this ngspice build
   (`--enable-predictor`) a DC sweep rotates the state vectors at every point, so the state that
   BSIM4 limits its first Newton step against is that of `maxord` + 1 points back, and BSIM4 does
   not refresh it from the last point. A device whose terminals moved at one code is clipped back
   towards its old bias at the next two or three codes. This explains item 11: an unchanged point
   right after a change cost about 26 iterations, and only the third unchanged point fell to 2.
   The trials, each on the `dac_ramp` deck at tt with one thread:

   | Change | Codes | Newton iterations | Fresh solves |
   |---|---|---|---|
   | Deck as committed, no mismatch | 200 to 170 | 3,029 | 3 |
   | Lines ramped across four points a code | 200 to 170 | 7,716 | 7 |
   | Lines ramped across ten points a code | 200 to 170 | 7,064 | 5 |
   | Serpentine order, one line a step | 200 to 170 | 3,763 | 4 |
   | Each code held for two points | 200 to 170 | 3,917 | 3 |
   | Each code held for four points | 200 to 170 | 5,390 | 3 |
   | Transient, 1 ms a code, backward Euler | 255 to 200 | 3,821 (76 points) | 1 |
   | `maxord=1` | 200 to 170 | 2,265 | 2 |
   | `maxord=1`, no mismatch | 255 to 0 | 10,395 (11,343 as committed) | 5 (6) |
   | `maxord=1 noopiter`, mismatch sample 1 | 255 to 0 | 18,251 (20,018 as committed) | 18 (17) |
   | `maxord=1 noopiter`, mismatch sample 2 | 255 to 0 | 21,768 (26,795 as committed) | 24 |

   Later trials on the `dac_ramp` deck of the clean-clone run of commit 461234e, tt mismatch
   sample 1, one thread, against 37,773 iterations and 39 gmin stepping runs for that deck as run:

   | Change | Codes | Newton iterations | Gmin stepping runs |
   |---|---|---|---|
   | `maxord=1 noopiter`, each code held for two points (sweep step 0.5) | 255 to 0 | 43,222 | 39 |
   | `maxord=1 noopiter`, each code held for three points | 255 to 0 | 49,457 | 36 |
   | `gminsteps=10` (stepped gmin instead of dynamic) | 255 to 0 | stopped after 9 minutes | |
   | `gminsteps=0` (source stepping only) | 255 to 0 | stopped after 9 minutes | |
   | Transient, code on a linear ramp of 1 ms a code, backward Euler, `trtol=1e6`, `itl4=100`, no XSPICE instance | 255 to 0 | stopped after 10.5 minutes | |
   | Eight sweeps of 32 codes, each from its own operating point | 255 to 0 | 34,641 | 37 |
   | `itl1` of 20 or 40 | 255 to 0 | 37,773 (unchanged) | 39 |

   The eight short sweeps show where the fresh solves fall: the first continuation after each
   operating point, the code just below each row boundary (239, 207, 175, ...) and the one or two
   codes after it, and the step from column 1 to column 0 of a row (224, 192, 160, ...). A row
   boundary turns one row line off and all 15 column lines on, so every cell's decoder moves, and
   the two codes after it still limit against the state from before the boundary.
   With `maxord=1` a code held for two points should give its successor a state of its own code
   to limit against, but the repeated point is itself limited against the code before, so both
   variants cost more. Stepped gmin and source stepping both failed on the first operating point,
   which then fell back to a transient operating point and took longer than the whole ramp as run.

   Smaller steps and held codes only put more points under a stale state, and the transient costs
   about as many iterations a code at twice the time an iteration. `maxord=1` (ngspice allows
   no less) makes the state two points old, and `noopiter` skips the plain Newton attempt before
   gmin stepping, which never converged here. Fix: `dac_ramp` sets both, 9 to 19% fewer
   iterations with the currents unchanged to 11 pA. The trim sweeps of `trim_step` and
   `model_unit` had no XSPICE instance, so all 32 codes were solved afresh: with one, and
   `maxord=1 noopiter`, `trim_step` takes 1,604 iterations at tt against 11,683, with the same
   steps at tt and at ff, 0 C and 1.62 V, and steps within 0.004 points at ss_cold. Six runs at a
   time on this machine slowed each ramp's analysis by about 20% against one to three, and its
   loading from 15 s to 35 s (31 codes of the committed deck, copies started together). The ten
   tt samples were not timed at three and at six jobs: with the stacked slices six whole-channel
   runs no longer fit in memory (item 1), so the job count is set by memory at five. In the
   clean-clone run of commit 461234e, five jobs took 389 s a tt ramp on average against 326 s for
   samples 1 and 2 alone.

## Crossings

Each block's shortest bench ran once, outside CI, at the crossings of the ranges, through
`signoff sim` with extra corners in an uncommitted configuration that includes `hostim.toml`:
ss at 85 C, 1.98 V and 5.5 V (x_ss_hot_high); ff at 0 C, 1.62 V and 4.5 V (x_ff_cold_low); ff at
85 C, 1.62 V and 4.5 V (x_ff_hot_low); and the passives against the transistors, resistors and
capacitors high at ff, 85 C and the high supplies (x_ff_res_high) and low at ss, 0 C and the low
supplies (x_ss_res_low). Every row that these benches feed was met at every crossing.

| Bench | Figure | x_ss_hot_high | x_ff_cold_low | x_ff_hot_low | x_ff_res_high | x_ss_res_low |
|---|---|---|---|---|---|---|
| shifter_wake | leg peak on the VDDH ramps (uA) | 0.26 | 0.053 | 0.36 | 0.36 | 0.034 |
| shifter_wake | leg 2 once VDD is up (uA) | 234 | 238 | 233 | 223 | 250 |
| discharge | steps 1, 2, 3 (uA) | 96.6, 106.4, 107.9 | 98.2, 105.8, 105.3 | 95.0, 105.1, 107.1 | 88.1, 103.0, 113.6 | 109.0, 108.8, 98.1 |
| discharge | residue at 20 ms (mV) | 27.2 | 24.9 | 27.5 | 30.9 | 21.4 |
| discharge | leg 1 alone after a reset (uA) | 98.4 | 101.7 | 97.6 | 89.6 | 113.3 |
| steering | cathode difference, 2 mismatch samples (% of I0) | 0.20 | 0.23 | 0.20 | 0.20 | 0.23 |
| fast_edge | in band after the release (us), extracted array | 0.29 | 0.27 | 0.28 | 0.29 | 0.29 |
| fast_edge | overshoot (%) | 1.25 | 1.90 | 1.03 | 1.59 | 1.80 |
| cal_gain | cathode 1 against CAL (%) | 0.092 | 0.068 | 0.056 | 0.106 | 0.052 |
| cal_gain | untrimmed error at TRIM 16 (%) | -0.25 | -2.02 | -1.21 | -0.01 | -2.56 |
| cal_path | trip error, 2 mismatch samples (%) | -0.25 to -0.12 | -0.45 to -0.29 | -0.37 to -0.23 | -0.25 to -0.09 | -0.73 to -0.59 |
| trim_step | largest step, 2 samples (%) | 1.08 | 1.07 | 1.07 | 1.09 | 1.06 |
| trim_step | smallest step, 2 samples (%) | 0.94 | 0.91 | 0.93 | 0.94 | 0.90 |
| trim_step | trim range (%) | -16.5 to +15.4 | -16.2 to +15.1 | -16.3 to +15.2 | -16.6 to +15.5 | -16.1 to +14.9 |

Two cases were found and kept. The trim sweep with device bypass fell into a false operating point
at one code (VBP near ground, 1.5 mA in the row) at x_ff_cold_low and x_ss_res_low. A fresh
operating point at the same code was right, so `trim_step` turns bypass off, and the row
`trim_step_fast_cold` keeps the case. The code walk's bow at ff, 85 C and 1.62 V is kept by the
stretch row `inl_fast_low_supply`. The calibration trip error moves to -0.66% at ss with low
resistors (tt -0.07%). The full-scale budget, worked at tt, does not cover that crossing, and the
whole channel was not run there. With 30 samples that crossing read -1.10% at 3 sigma, and -0.83%
once the IREF diode was cascoded (notes/calibration.md, item 5 and open points). The `dac_ramp` and
`channel` decks, which take 100 to 1900 s a run, were not run at the crossings.

## Standby

With EN low the controller holds RT, CT, CAL, CMP_EN and GRP_EN low, keeps TRIM, and closes all
three discharge legs 9.5 ms after the last pulse or reset. EN low therefore turns off only the
comparator, the R_ref copy and the output groups, which are off between pulses anyway. Everything
that IREF feeds keeps running: the bias generator and the 255 unit sources, which dump into VSS. `standby` runs the whole
channel in that state at ff_hot for 20 us with IREF on and again with the host's IREF at zero.

| Supply current at ff_hot, EN low | IREF on | IREF off |
|---|---|---|
| VDD | 211.6 uA | 12.5 uA |
| VDDH | 15.7 uA | 15.7 uA |

These come from `signoff sim signoff/hostim.toml standby --corner ff_hot` on commit cbe3119,
with the extracted array and every other block as its schematic. The controller is not in the
deck, so its own leakage and clock power are not included.

A one-off operating point of the same deck with a zero-volt source in each block's supply, not
committed, splits the figures. With IREF on, the array draws 174.7 uA from VDD (159 uA of unit
current) and `bias_gen` 36.9 uA. With IREF off, `bias_gen` draws 0.4 nA, so the unit sources are
off, and the array still draws 12.55 uA. That is the leakage of its logic, the decoders of the
255 unit cells and the line buffers, whose devices are all 0.15 um long. VDDH
feeds `stack_bias` (2.9 uA, its resistor string, whatever IREF does) and the three level shifters
of the closed legs (12.8 uA). Each shifter's keeper pfet has VDDH - VDD on its gate and fights the
pull-down while its leg is closed, and with the legs open the shifters draw 1.7 nA.

