# Real-number model of the channel

`model/hostim_model.sv` models the analog channel between the controller's outputs and the
cathodes. It takes RT, CT, TRIM, CAL, CMP_EN, GRP_EN and DIS as the controller drives them and
gives CMP back, so a bench can close the calibration loop around `hostim_ctrl`. It runs in Icarus
(`iverilog -g2012`) and lints in Verilator (`--timing`).

## Equations

The unit current follows the five trim bits, each with its own weight, about TRIM 16:

    I_unit = UnitCurrent x (1 + sum over bits b of TrimWeight_b x (TRIM_b - [b = 4]))

The array turns on cell (i, j) when RT[i+1] is high, or RT[i] and CT[j] are, with RT[16] and
CT[15] taken as low, so code N turns on exactly N units and cell (15, 15) never turns on. The
units' current I_in enters the mirror, whose reference carries the mirror level I_m. Each of the
48 slices carries MirrorGain / 12 of I_m, and a cathode sinks the current of its enabled slices.
The SPLIT codes 0 to 6 enable 0, 3, 4, 6, 8, 9 or 12 slices of a group, which gives the shares 0,
I0/4, I0/3, I0/2, 2I0/3, 3I0/4 and I0. While CAL is high, every slice of group 1 feeds the
calibration load and cathode 1 sinks nothing.

From idle the input current first charges the mirror gate line, and the mirror conducts only once
it has delivered the charge I_in x Delay(I_in). A code that rises in that time delivers the charge
faster. I_m then settles to I_in with the time constant Settle(I_in). Delay and Settle are measured
at codes 1, 16 and 255 and interpolated on log-log scales between them, with the end segments
extended. With no input the mirror level drops to zero and the gate line counts as idle again. An
output rises with the mirror level and falls with the constant Settle(255), because a falling
output is its slice gates being pulled down.

The comparator is high while CMP_EN is high and

    I_CAL < TripCurrent

where TripCurrent is the CAL current at which the comparator of the real calibration path falls.

Each cathode has its own electrode, ElectrodeResistance in series with ElectrodeCapacitance from
the anode. The closed legs put their resistances in parallel between the cathode and the anode,
which gives the electrode current

    I_electrode = (I_sink x R_legs - V_C) / (R_legs + ElectrodeResistance)

and dV_C/dt = I_electrode / ElectrodeCapacitance. With every leg open the electrode carries the
sink current, and with the sink off the legs discharge the capacitor, so the current reverses.
The model steps every TimeStep (10 ns). The currents move by the exact first-order share of each
step, and the capacitor voltages by a forward Euler step, whose error is negligible against time
constants of milliseconds.

## Parameters

Every parameter of the circuit comes from a block testbench at the model's corner and has no
default, so the model cannot run without figures from a corner. Only the electrode, which is the
specification's load, and the time step have defaults.

| Parameter | Source in the `model` bench |
|---|---|
| UnitCurrent | `benches/model_unit.sp`: row of 16 unit cells into the mirror reference at TRIM 16, divided by 16 |
| TrimWeight0 to TrimWeight3 | The same row swept over the 32 trim codes: I(16 + 2^b) - I(16), share of I(16) |
| TrimWeight4 | The same sweep: I(16) - I(0), share of I(16) |
| MirrorGain | `benches/model_output.sp`: output stage with 255 unit currents at IOUT, cathode 1 through 1.7 kOhm to VDDH |
| Delay1, Delay16, Delay255, Settle1, Settle16, Settle255 | `benches/model_step.sp`: output stage and bias generator stepped from idle to 1, 16 and 255 unit currents with group 1, times to 90% and 97.5% |
| TripCurrent | `benches/cal_path.sp`, the deck of the `cal_path_mismatch` row without mismatch: CAL current where the comparator falls |
| Leg1Resistance, Leg2Resistance, Leg3Resistance | `benches/model_legs.sp`: each leg alone through its level shifter, cathode held 0.65 V below the anode |
| ElectrodeResistance, ElectrodeCapacitance | 1.7 kOhm and 2 uF, the electrode of the specification |
| TimeStep | 10 ns |

The step fit reads the times t90 and t97.5 at which a step last rises through 90% and 97.5% of its
final value, from the edge that enables the group. It takes Settle = (t97.5 - t90) / ln 4 and
Delay = t97.5 - Settle x ln 40, so the model enters the 2.5% band at the same time as the circuit.
Idle is the operating point with no input current, the state to which the gate line decays between
pulses. The array is present as its 1.08 pF on IOUT and no output resistance, because the units
that conduct are off at idle. The run lasts 2 us plus 150 us divided by the code, and a step whose
last tenth is not flat within 0.5% fails the bench.

## Outputs

| Port | Unit | Meaning |
|---|---|---|
| cmp | | Comparator output, low while CMP_EN is low |
| cathode_current[0:3] | A | Current sunk by cathodes 1 to 4 |
| electrode_current[0:3] | A | Current through each electrode from the anode, negative while the legs discharge it |
| electrode_voltage[0:3] | V | Voltage on each electrode capacitor, anode side positive |
| cal_current | A | Current into the calibration load |

## The model bench

The bench `model` in `signoff/hostim.toml` is a command bench, `python3 -m measure.model`. At
each corner it writes these runs into the corner's folder:

1. `benches/model_unit.sp`: `bias_gen` with CMP_EN low and one row of 16 `unit_cell` into
   `output_ref`, swept over the 32 trim codes without device bypass. This gives UnitCurrent, the
   five trim weights, and the largest, smallest and mean steps.
2. `benches/model_output.sp`: `bias_gen` at TRIM 16 for VCN, and `output_stage` with 255 times the
   measured unit current at IOUT, group 1 on, `cal_load` and `comparator` off. Its operating point
   gives MirrorGain.
3. `benches/model_step.sp`, three times, in the folders `step1`, `step16` and `step255`: the same
   output stage stepped from idle to 1, 16 and 255 measured unit currents with group 1.
4. `benches/cal_path.sp`: the calibration path at TRIM 16 with the comparator on, IOUT ramped, the
   trip read on the CAL line. This gives TripCurrent.
5. `benches/model_legs.sp`: three `discharge` networks, each with one leg closed. This gives the
   three leg resistances.
6. `benches/model_reference.sp`: `hostim_channel` with the drawn array, code 255, TRIM 16, group 1,
   legs open, CMP_EN and CAL low, cathode 1 through 1.7 kOhm to VDDH as at the start of a pulse.
   Its operating point is the transistors' full scale.
7. `benches/model_full_scale.sv`: the model with every measured parameter, at TRIM 16 and code
   255 on cathode 1, in Icarus.

The driver adds the corner's header and cell netlists to each deck, checks ngspice's exit code and
log, and prints the parameters and the agreement as figures. Any failed run makes it exit
non-zero. The figures are computed in `measure/model.py` and tested in `tests/test_model.py`,
which also runs the model's own test (`tests/model/hostim_model_tb.sv`) in Icarus and lints the
model in Verilator.

The project rows `model_trim_step_max` and `model_trim_step_min` hold every step of the sweep to
at most 1.2% and above 0.5% at every corner, with the limits of `trim_step_max` and
`trim_step_min`. The mean step of `model_trim_step` alone would pass a trim MSB of half its
weight, which steps -7% from TRIM 15 to 16 and still gives a mean of 0.74%.

## Results

From `signoff sim signoff/hostim.toml model --corner CORNER -j 1` at commit cac73dd, one corner at a
time.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| UnitCurrent (`model.unit_current_ua`) | 0.62048 uA | 0.61121 uA | 0.62634 uA |
| Trim weights 0 to 4 (`model.trim_weight0_pct` to `trim_weight4_pct`) | 0.992, 1.983, 3.965, 7.927, 15.890% | 0.967, 1.933, 3.864, 7.716, 15.549% | 1.006, 2.012, 4.023, 8.045, 16.112% |
| Largest step, within 1.2% (`model.trim_step_max_pct`) | 0.995% | 0.976% | 1.008% |
| Smallest step, above 0.5% (`model.trim_step_min_pct`) | 0.988% | 0.953% | 1.004% |
| Mean step (`model.trim_step_pct`) | 0.992% | 0.967% | 1.006% |
| Largest error of the weighted law against the sweep (`model.trim_law_error_pct`) | 0.033% | 0.103% | 0.020% |
| MirrorGain (`model.mirror_gain`) | 7.9765 | 7.9740 | 7.9808 |
| Code 1 into the band, Delay1, Settle1 | 11.48 us, 7.54 us, 1.069 us | 11.93 us, 8.23 us, 1.003 us | 10.96 us, 6.45 us, 1.224 us |
| Code 16 into the band, Delay16, Settle16 | 992 ns, 675 ns, 85.9 ns | 1007 ns, 704 ns, 82.1 ns | 998 ns, 635 ns, 98.5 ns |
| Code 255 into the band, Delay255, Settle255 | 106.2 ns, 59.6 ns, 12.6 ns | 107.1 ns, 61.2 ns, 12.4 ns | 107.9 ns, 58.3 ns, 13.4 ns |
| TripCurrent (`model.trip_current_ma`) | 1.28078 mA | 1.27662 mA | 1.28121 mA |
| Leg 1, 2 and 3 (`model.leg1_kohm` to `leg3_kohm`) | 4.744, 4.038, 0.876 kOhm | 5.285, 4.495, 0.956 kOhm | 4.244, 3.620, 0.825 kOhm |
| Transistors' full scale (`model.transistor_fs_ma`) | 1.2609 mA | 1.2417 mA | 1.2736 mA |
| Model's full scale (`model.model_fs_ma`) | 1.2621 mA | 1.2428 mA | 1.2747 mA |
| Agreement (`model.fs_agreement_pct`), within 1% | +0.089% | +0.092% | +0.082% |
| Time of the bench | 111 s | 116 s | 100 s |

The reference run holds the whole channel with the drawn array and takes 3.8 GB, so run the
corners one at a time.

The three steps from idle take about 15 s each. To check the interpolation, the same deck was run
once at tt at codes 4 and 64 (`run_deck` of `measure/model.py` with the tt header of the run
above). The circuit enters the band after 3.382 us and 302.1 ns, and the model's law, from the tt
figures above, after 3.374 us (-0.2%) and 321.6 ns (+6.4%).

The model reads 0.08 to 0.09% high at every corner, and the whole difference lies in the unit
current. At ff_hot the drawn array at code 255 carries 0.625825 uA a unit, and the same circuit
with the schematic array 0.626340 uA, equal to the row's 0.626341 uA. The extracted unit cells
carry other junction areas and perimeters than the schematic and source 0.08% less. The array's
output resistance plays no part: raising IOUT in the row deck from 0.52 V to 0.71 V, its
full-scale level, moves the row current by 0.00015%. The mirror gain is taken at the full-scale
input current and at the channel's cathode voltage, so the bow at low codes
(`slice_cascode_ionization`) does not enter the row.

The simulated legs are 3 to 12% below their nominal 4.9, 4.2 and 1.0 kOhm at tt and ff_hot, and
up to 8% above them at ss_cold, where res_high_po is high. The trip current lies 0.05% below the
design value 127.5 x 1.005 x 10 uA at tt and 0.37% below it at ss_cold.

## Limits of the model

- The turn-on is a dead time and one time constant, fitted at three codes. It matches each of
  them into the 2.5% band by construction and lies within 6.4% of the circuit at codes 4 and 64
  (tt). It does not show the channel's edge at full scale: in `fast_edge` at ss_cold the channel
  with the drawn array reaches 97.5% only after 0.286 us, because VBPC, kicked by the release,
  recovers over microseconds. The model's edge is that of the output stage.
- Idle is the gate line at its operating point with no input. After a short pause the gate line
  has not decayed that far, so the circuit turns on sooner than the model.
- A code that falls within a pulse settles with the constant of the lower code, where the circuit
  starts faster.
- The sink is ideal. It has no compliance limit, and its gain does not rise at low codes as the
  transistors' does near VDDH. The calibration path has the cathode's gain (`cal_vs_cathode`
  holds the difference within 0.3%).
- The model has no comparator offset, trim step mismatch or leg mismatch.

## Planted fault

`tests/faults/short_trim_bit4.patch` draws the 16 units of trim bit 4 in `bias_gen` at L = 10 um
instead of 20 um, so bit 4 carries about twice its weight. Its `[[fault]]` entry runs
`spec:model_trim_step_max`. On a clone of commit 59811fd with the patch applied,
`signoff sim signoff/hostim.toml model --corner tt -j 1` (116 s) gave:

| Figure under the fault, tt | Value | Row |
|---|---|---|
| Trim weights 0 to 4 | 0.856, 1.712, 3.423, 6.842, 27.127% | |
| Largest step | 14.22% | `model_trim_step_max` missed |
| Smallest step | 0.853% | `model_trim_step_min` met |
| Mean step | 1.288% | `model_trim_step` missed |
| UnitCurrent at TRIM 16 | 0.71616 uA | |
| Agreement | +0.098% | `model_full_scale` met |

The agreement does not move, because the model takes its unit current from the same faulty bias
generator.

## Failures met

1. **ngspice exits 0 after an error in the control block.** A missing vector in `wrdata` printed
   `Error: no such vector` and left no table, with exit code 0. Fix: the driver deletes each
   table before the run, fails on a missing table, and fails on any `Error` line in the log.
2. **Icarus found no top module.** A module whose parameters have no default is not taken as a
   root, so `iverilog` printed "No top level modules". Fix: the driver names the top with `-s`.
