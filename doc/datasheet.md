# hostim datasheet

hostim is one current stimulator channel for an implanted functional electrical stimulation chip
on SKY130. It sinks 0 to 1.275 mA in 5 uA steps from one of four cathodes of a nerve cuff, or
shares the current between two to four of them, and returns the charge through a three-step
passive discharge to the anode. The amplitude comes from an 8-bit current-steering DAC of 255
PMOS unit sources of 0.625 uA in a 16 x 16 array, each of which decodes its own row and column
thermometer lines, so a rising code only ever adds units. A cascoded NMOS mirror of gain 8 on
g5v0d10v5 cascodes carries the array current to the cathodes. At power-up a successive-approximation
search sets a 5-bit trim of the bias generator, comparing the current in a res_high_po dummy load
with the reference current across a matched resistor, so full scale rests on a resistor ratio and
is within 2% of 1.275 mA at the supply and temperature of the calibration. The channel runs from a
1.8 V core and a 4.5 to 5.5 V electrode supply over 0 to 85 C. A synthesisable controller, placed
and routed on sky130_fd_sc_hd, sequences calibration, pulses and discharge, and a real-number model
of the analog channel carries its longest tests.

## Pins

| Pin | Type | Direction | Range | Function |
|---|---|---|---|---|
| VDD | supply | in | 1.62 to 1.98 V | Core supply |
| VSS | supply | in | 0 V | Ground |
| VDDH | supply | in | 4.5 to 5.5 V | Electrode compliance supply |
| IREF | analog | in | 10 uA into the pin, which sits near 0.82 V at tt | Reference current |
| ANODE | analog | inout | VDDH | Electrode anode, tied to VDDH outside the channel |
| CATH1 to CATH4 | analog | out | 0.85 V to VDDH while sinking (`cathode_matching` at 0.85 V, `split_accuracy` near VDDH) | Cathode sinks, each through a 2 uF safety capacitor |
| CLK | digital | in | 0 to VDD | 1 MHz clock |
| RST_N | digital | in | 0 to VDD | Reset, active low, asserted at once and released on the second rising CLK |
| EN | digital | in | 0 to VDD | Channel enable, synchronised. A rising EN, or EN high when the reset releases, starts calibration |
| STIM | digital | in | 0 to VDD | Pulse request on the rising edge, synchronised. The pulse lasts while STIM is high, at most 1000 clocks |
| CODE[7:0] | digital | in | 0 to VDD | Amplitude, 5 uA x CODE, followed one clock late between pulses and during a pulse |
| SPLIT[11:0] | digital | in | 0 to VDD | Share of the current for each cathode, 3 bits a cathode, SPLIT[2:0] for CATH1 |
| READY | digital | out | 0 to VDD | Calibration done |
| ERR | digital | out | 0 to VDD | The last request was refused, or the last trim search ended at TRIM 0 or 31 |

The lowest cathode voltage at which the current has been checked is 0.85 V (`cathode_matching`).
Each SPLIT field takes one of the codes below, and the fields must add up to I0.

| Field | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Share of I0 | 0 | I0/4 | I0/3 | I0/2 | 2I0/3 | 3I0/4 | I0 | refused |
| Output slices on | 0 | 3 | 4 | 6 | 8 | 9 | 12 | |

## Operation

EN, STIM and the comparator output each pass a two-flop synchroniser before the controller reads
them, so a delay from an edge of EN or STIM spans one clock. CODE and SPLIT are not synchronised.
Change them near the falling CLK edge, as every testbench does, and hold SPLIT steady from the
rise of STIM until the current starts.

| From | To | Delay at 1 MHz |
|---|---|---|
| RST_N falls | DAC lines, group enables and CAL low, leg 1 alone closed | at once, without a clock |
| RST_N rises | First rising CLK that acts | the third |
| EN rises | CAL and CMP_EN rise | 2 to 3 clocks |
| EN rises | READY rises | 28 to 29 clocks |
| Trim code or DAC lines change | Comparator sampled | 3 clocks |
| STIM rises | Current starts | 3 to 4 clocks |
| STIM falls | Current stops | 2 to 3 clocks |
| Current starts | Current stops while STIM stays high | 1000 clocks |
| Current stops | Legs 1, 2 and 3 close | 1 clock, 5.5 ms and 9.5 ms |
| RST_N rises | Legs 2 and 3 close | 5.5 ms and 9.5 ms |
| Current stops | Next request accepted | 20 ms |
| RST_N rises | First request accepted | 20 ms |
| CODE changes | DAC lines follow, READY high | 1 clock |
| CODE changes | Lowest codes start in time at the next STIM | 20 us |

### Power-up and calibration

Hold RST_N low until VDD and VDDH are both up, because the controller's flops power up in an
unknown state. A falling RST_N clears every flop at once. While RST_N is low every DAC line, group
enable and calibration line is low, so no current can reach a cathode, and only the first discharge
leg is closed. VDDH may come up before VDD, because the level shifters of legs 2 and 3 hold their
switches off while VDD is absent (`legs_wake_off`). The logic leaves reset on the second rising CLK
after RST_N rises.

A rising EN, or EN already high when the reset releases, starts calibration. The controller turns
on every unit and steers group 1 through its own calibration cascodes into the dummy load, never
into a cathode. It then searches TRIM MSB first, starting from 16. Each of the five trials takes
5 clocks, because the synchroniser samples the comparator 3 clocks after the trim code or the lines
change and the decision follows 2 clocks later. The controller then raises READY 28 to 29 clocks
after EN (`calibration_time`, where EN rises midway between two clock edges).

If the search ends at TRIM 0 or 31, ERR rises with READY, because the untrimmed current then lies
at or beyond the end of the trim range and full scale may miss its 2%. Every rising EN calibrates
again. The 2% holds at the VDD and temperature of the last calibration. Full scale moves with both
afterwards and can leave the 2% over the full ranges, so raise EN again after either changes.
Dropping EN aborts a calibration, ends a pulse through its normal end sequence and clears READY, so
you must wait for READY after each rising EN before you request a pulse. An EN held high through a
reset calibrates again once the reset releases.

![Trim search in the channel testbench at each corner](trim_search.png)

### Pulses

While EN is high and READY is high, the DAC lines follow CODE one clock late, also between pulses.
Every group enable is then low, so the code's unit currents flow only into the mirror reference and
settle its gate line, at no more supply current than with the units idle. A pulse then only turns
on the output slices, and even code 1 reaches its band 0.27 us after the release at ss_cold
(`low_code_edge`).
The gate line carries about 25 pF and a low code charges it slowly, so write CODE at least 20 us
before STIM rises. Code 1 written 20 us ahead, over code 0 or code 255, starts as from a settled
line (`benches/code_load.sp`, outside CI). A low code written later starts late, by up to about
12 us at code 1 when CODE was 0 before.

A rising STIM with READY high requests a pulse. The controller checks SPLIT on the edge that
accepts the request, opens the discharge legs, and loads the group enables one clock later, so the
current starts 3 to 4 clocks after STIM rises. The checked SPLIT is held for
the pulse. During the pulse the current follows CODE one clock late, which lets you shape a pulse.
The pulse ends 2 to 3 clocks after STIM falls, or after 1000 clocks (1 ms at 1 MHz), whichever
comes first. Both edges of STIM pass the same synchroniser, so the pulse lasts as long as STIM is
high, to within a clock. STIM must be seen low before the next rising STIM counts as a request, and
a STIM held high through a reset is no request.

When a pulse ends, the group enables clear, the DAC lines keep the code, and the discharge legs
close 1 clock, 5.5 ms and 9.5 ms later. All three stay closed until the next pulse.

The clock must run at 1 MHz. The pulse limit, the discharge schedule and the 20 ms window all
count clocks, and the discharge steps are shown for a full-scale pulse of 1 ms. A slower clock
allows a longer pulse, which leaves more charge on the capacitor and a larger first step.

![Full-scale edge at ss_cold](fast_edge.png)

![Three-step discharge at each corner](discharge.png)

### Refused requests and ERR

A request is refused when a SPLIT field is 7, when the fields do not add up to I0, or when the
request comes within 20 ms (20,000 clocks) of the end of the last pulse or of a reset release. The 20 ms window lets the
discharge bring the capacitor below 100 mV before the next pulse. ERR reports refusals and a trim
search that ended at either end of the range, as below.

| Event | ERR afterwards |
|---|---|
| Calibration ends at TRIM 1 to 30 | Low |
| Calibration ends at TRIM 0 or 31 | High until the next calibration starts, whatever requests come in between |
| Request refused | High |
| Request accepted | Low, unless the last calibration ended at TRIM 0 or 31 |
| Calibration starts | Unchanged after a refusal, low after a search that ended at TRIM 0 or 31 |

### Reset during a pulse or the discharge

A falling RST_N stops the cathode current at once and closes leg 1 alone, which limits the current
out of a charged capacitor (`reset_leg1`). Legs 2 and 3 then close 5.5 ms and 9.5 ms after RST_N
rises, as after the end of a pulse.

A reset release starts the 20 ms discharge window as the end of a pulse does, because the
controller cannot tell a power-up from a reset that cut a pulse or its discharge. A pulse right
after such a reset would stack its charge on the charge left on the capacitor, and leg 1 could then
draw about 228 uA. No request is accepted before the 19,999th rising CLK after RST_N rises, so you
must wait 20 ms after every reset release, power-up included, before the first STIM. A rising STIM
before READY is no request and leaves ERR as it is. A rising STIM after READY and inside the window
is refused: ERR rises, no current flows and the closed legs stay closed. A STIM held high past the
end of the window starts nothing, so STIM must fall and rise again.

## Test conditions

Every figure below is simulated at the three corners of the specification, with IREF at 10 uA
through a 1 GOhm source impedance, a 1 MHz clock, and the electrode (1.7 kOhm in series with 2 uF)
from ANODE to CATH1, unless a row says otherwise. In most testbenches the unused cathodes return to
VDDH through 10 kOhm. Rows with samples run fixed-seed mismatch samples at each listed corner.

| Corner | Process | VDD | VDDH | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 5.0 V | 27 C | typical |
| ss_cold | ss | 1.62 V | 4.5 V | 0 C | high |
| ff_hot | ff | 1.98 V | 5.5 V | 85 C | low |

## Performance

Every figure in this section comes from one run of both sign-off configurations, a clean-clone
`.ci/run` of commit bdc4d17 on 2026-12-22. Every testbench that contains the unit array simulates
its extracted layout (capacitance only) and the schematics of every other block, which the Source
column gives as "extracted array". "Schematic" marks a testbench without the array, "model" a figure
of the real-number model, "logic" the controller's RTL in simulation, and "routed layout" the
controller after the OpenROAD flow. Note that the sign-off report calls every row "met on the
schematic", because it names the least extracted netlist of a testbench.

A blank cell is a corner at which the row does not run. Stretch rows are printed and gate
nothing.

### Rows of the specification

| Row | Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| `monotonic` | Smallest step of the 255-code DC ramp, worst of 10 samples | at least 0.01 LSB | 0.958 LSB | 0.954 LSB | 0.960 LSB | extracted array |
| `dnl` | Largest DNL of the ramp, worst of 10 samples | at most 0.5 LSB | 0.051 LSB | 0.053 LSB | 0.047 LSB | extracted array |
| `inl` (stretch) | Largest INL of the ramp, endpoint fit, worst of 10 samples | at most 1 LSB | 0.54 LSB | | | extracted array |
| `trimmed_full_scale` | Full scale into 1.7 kOhm after trim at the same corner, error against 1.275 mA | within 2% | -0.24% | +0.07% | +0.08% | extracted array |
| `untrimmed_full_scale` (stretch) | Cathode 1 current at TRIM 16 into 1.7 kOhm, before trim, error against 1.275 mA, printed | none | -0.23% | -1.82% | +1.09% | extracted array |
| `calibration_time` (stretch) | EN to READY | at most 30 us | 28.5 us | 28.5 us | 28.5 us | extracted array |
| `function_typical` | Worst amplitude error over the code walk of the whole channel, share of full scale | at most 2% | 0.24% | | | extracted array |
| `function` | The same at every corner | at most 2% | 0.24% | 0.09% | 0.08% | extracted array |
| `fast_edge` | Full scale from idle to 97.5% of its final value, from the release of the DAC lines and the groups together | at most 1 us | | 0.286 us | | extracted array |
| `cathode_matching` | I0/2 and I0/2 at full scale, both cathodes at 0.85 V, difference as a share of I0, worst of 10 samples | at most 4% | 0.43% | 0.45% | 0.40% | schematic |
| `discharge_step1` | Peak current of the first discharge step after a 1 ms full-scale pulse | at most 127.5 uA | 98.6 uA | 91.0 uA | 107.0 uA | schematic |
| `discharge_step2` | Peak current of the second step | at most 127.5 uA | 106.9 uA | 103.8 uA | 109.6 uA | schematic |
| `discharge_step3` | Peak current of the third step | at most 127.5 uA | 106.8 uA | 111.0 uA | 101.8 uA | schematic |
| `discharge_residue` | Capacitor voltage 20 ms after the pulse | at most 100 mV | 25.7 mV | 29.0 mV | 23.0 mV | schematic |
| `idle_power` | Enabled at code zero, both supplies | at most 0.8 mW | 0.410 mW | | | extracted array |
| `model_full_scale` | Full scale of the real-number model against the transistors at the same trim code | within 1% | +0.090% | +0.093% | +0.083% | model against extracted array |
| `controller_bench` | Failed checks of the controller's bench around the model | 0 | 0 | | | logic around the model |
| `controller_reset` | Output bits unknown after reset in Icarus | 0 | 0 | | | logic |
| `controller_routing` | Routing violations of the controller in the OpenROAD flow on sky130_fd_sc_hd | 0 | 0 | | | routed layout |
| `controller_setup_slow`, `controller_hold_slow` | Worst setup and hold slack at the slow library corner, 5% derate | at least 0 ns | 19.36 ns, 0.313 ns | | | routed layout |
| `controller_setup_fast`, `controller_hold_fast` | Worst setup and hold slack at the fast library corner, 5% derate | at least 0 ns | 19.80 ns, 0.086 ns | | | routed layout |

The controller's rows sit in the tt column because signoff runs them once, and the flow sets its
own library corners (see Controller). The row `untrimmed_full_scale` comes from `cal_gain`, which
runs the array, the bias generator and the output stage at TRIM 16 with cathode 1 into 1.7 kOhm
to VDDH. `cathode_matching` and the discharge rows run on the output stage and the bias
generator, fed as the array at full scale (159.375 uA in parallel with its measured output
resistance and capacitance), so their Source is the schematic.

![DNL and INL of the DC ramp, ten mismatch samples at each corner](dac_linearity.png)

Each output slice shares the drop from the cathode between two g5v0d10v5 devices, a cascode and a
stack device whose gate sits near 2/3 VDDH, so no conducting device sees more than about 3.15 V.
Before the stack, the single cascode saw about 4.5 V at low codes, and the substrate current of
impact ionization raised the mirror gain from 8.01 at full scale to 8.41 at code 1, which bowed
the ramp (INL 1.85 LSB at tt). The INL is now 0.54 LSB at worst at tt and 0.11 LSB at ff_hot with
VDD at 1.62 V.

### Rows of the project

| Row | Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| `inl_fast_low_supply` (stretch) | Largest INL of the ramp at VDD 1.62 V, one run | at most 1 LSB | | | 0.11 LSB | extracted array |
| `edge_in_band` | Full scale from idle until the current last leaves 2.5% of its final value | at most 1 us | | 0.286 us | | extracted array |
| `edge_overshoot` | Overshoot of the full-scale step, which stands for the output loop's phase margin | at most 10% | 1.78% | 1.77% | 1.52% | extracted array |
| `low_code_edge` | Codes 1, 4 and 16 with their lines loaded between pulses, from the group release until the current last leaves 2.5% of its final value, latest of the three | at most 1 us | | 0.267 us | | extracted array |
| `loop_peaking` | Peak of the mirror input's small-signal response at full scale over its low-frequency value, the output loop's damping | at most 2.3 dB | 0 dB | 0 dB | 0.033 dB | extracted array |
| `loop_bandwidth` (stretch) | Small-signal -3 dB frequency of the cathode current at full scale, printed | none | 13.9 MHz | 14.6 MHz | 13.1 MHz | extracted array |
| `edge_bias_vbp`, `edge_bias_vbpc`, `edge_bias_common` (stretch) | VBP, VBPC and a unit cell's switch node from 1 us after the release, distance from final, printed | none | 2.1, 23.0, 0.70 mV | 2.1, 18.2, 0.71 mV | 2.1, 28.1, 0.65 mV | extracted array |
| `standby_vdd`, `standby_vddh` (stretch) | Supply currents with EN low and IREF on, printed | none | | | 211.6 uA, 15.7 uA | extracted array |
| `standby_vdd_no_iref`, `standby_vddh_no_iref` (stretch) | Supply currents with EN low and IREF off, printed | none | | | 12.5 uA, 15.7 uA | extracted array |
| `cal_path_mismatch` | CAL current at the comparator trip against 127.5 x 1.005 IREF, mean and 3 sigma of 30 samples | within 0.9% | -0.60% to +0.50% | -0.62% to +0.49% | -0.55% to +0.50% | schematic |
| `cal_vs_cathode` | Group 1 current into V(CAL) against cathode 1 at VDDH - 2.17 V | within 0.3% | 0.006% | 0.017% | 0.003% | extracted array |
| `legs_wake_off` | Peak leg current from 0.65 V over VDDH ramps of 100 us and 10 ms with VDD at 0 | at most 1 uA | 0.076 uA | 0.042 uA | 0.37 uA | schematic |
| `legs_after_wake` | Leg 2 of four cathodes once VDD is up, from 0.65 V | at least 150 uA | 237 uA | 227 uA | 246 uA | schematic |
| `reset_leg1` | Leg 1 alone from 0.65 V on 2 uF, as after a reset, peak current | at most 127.5 uA | 100.9 uA | 93.1 uA | 109.4 uA | schematic |
| `trim_step_max` | Largest trim step, share of the unit current at TRIM 16, mean plus 3 sigma of 30 samples | at most 1.2% | 1.15% | | | schematic |
| `trim_step_min` | Smallest trim step, mean minus 3 sigma of 30 samples | at least 0.5% | 0.78% | | | schematic |
| `trim_step_fast_cold` | Smallest trim step at ff, 0 C and 1.62 V | at least 0.5% | | | 0.97% | schematic |
| `cal_trial_settling` | V(CAL) - V(REF) at the sampling edge of the first two trials against its settled value, share of a trim step | at most 10% | 0.96% | 0.74% | 1.18% | extracted array |
| `group_match` | Full scale of cathodes 2 to 4 against cathode 1, mean plus 3 sigma of 30 samples | at most 0.9% | 0.69% | | | schematic |
| `split_accuracy` | Every valid SPLIT at full scale, each cathode into 1.7 kOhm to VDDH: largest error of an active cathode against its share of its own one-cathode full scale | at most 1% | 0.25% | 0.26% | 0.24% | schematic |
| `model_trim_step` | Mean trim step from TRIM 0 to 31 as the model takes it, share of the unit current at TRIM 16 | 0.5 to 1.2% | 0.99% | 0.97% | 1.01% | schematic |
| `model_trim_step_max`, `model_trim_step_min` | Largest and smallest step of the same sweep | at most 1.2%, at least 0.5% | 0.99%, 0.99% | 0.98%, 0.95% | 1.01%, 1.00% | schematic |

`inl_fast_low_supply` and `trim_step_fast_cold` run the process, resistors and capacitors of
ff_hot at a VDD of 1.62 V (and 0 C for the trim step), the crossings of the ranges at which the
ramp bowed and the trim sweep once failed. The trial residue of `cal_trial_settling` is taken
3 clocks after each change, where the synchronised controller samples the comparator.

The output reference loop cannot be broken without a probe inside `output_ref`, so `output_loop`
puts a small signal on IREF with the whole channel at full scale and divides the mirror input's
response by V(VBP), which takes out the bias generator's decoupling. A two-pole loop with 45
degrees of phase margin peaks by 2.3 dB. The response peaks by at most 0.04 dB at any corner,
which for a two-pole loop means a phase margin of about 60 degrees or more, in line with the
step overshoot of under 2%.

`split_accuracy` runs all 51 SPLIT words that the controller accepts at full scale, each cathode
into its own 1.7 kOhm to VDDH, as at the start of a pulse. A cathode with a small share then sits
within about 0.55 V of VDDH, the case that bowed the ramp before the stack. Every active cathode
lies within 0.26% of its share of its own one-cathode full scale at every corner, against 4.96%
at ff_hot with the single cascode. While its slices are off, an inactive cathode held below
about VSTACK - 1 V (VSTACK is near 2/3 VDDH) takes the 12 hold currents of its slices, about 0.18 uA
in all at 2 V.

### Real-number model

`model/hostim_model.sv` models the analog channel between the controller's outputs and the
cathodes, for records too long for transistors (every code, every split, the whole 20 ms
discharge). Its unit current, trim bit weights, mirror gain, turn-on, trip current and leg
resistances are not typed in.
The command bench `model` (`python3 -m measure.model`) measures them at each corner from block
testbenches, runs the model with them in Icarus, and holds the model's full scale against the
transistors' at the same corner, code and trim (`model_full_scale`).

| Figure | Testbench | Source |
|---|---|---|
| Unit current | `bias_gen` and one row of 16 unit cells into `output_ref` at TRIM 16, divided by 16 | schematic |
| Trim bit weights | The same row swept over the 32 trim codes: I(16 + 2^b) - I(16) for bits 0 to 3 and I(16) - I(0) for bit 4, shares of I(16) | schematic |
| Mirror gain | `output_stage` with 255 unit currents at its input, group 1 on, cathode 1 through 1.7 kOhm to VDDH | schematic |
| Turn-on at codes 1, 16 and 255 | `output_stage` and `bias_gen` stepped from idle to 1, 16 and 255 unit currents with group 1 on, cathode 1 through 1.7 kOhm to VDDH: a dead time and a time constant through the 90% and 97.5% points | schematic |
| Trip current | `cal_path` deck without mismatch: CAL current where the comparator falls | schematic |
| Leg resistances | Each leg alone through its level shifter, cathode 0.65 V below the anode | schematic |
| Transistors' full scale | Whole channel at code 255 and TRIM 16, group 1 on, legs open, cathode 1 through 1.7 kOhm to VDDH | extracted array |
| Model's full scale | The model with the figures above, code 255 and TRIM 16 on cathode 1 | model |

The project row `model_trim_step` holds the model's mean trim step to 0.5 to 1.2%, the range in
which the trim budget holds and the search keeps its range, and `model_trim_step_max` and
`model_trim_step_min` hold every step of the sweep to at most 1.2% and above 0.5%.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Unit current | 0.6260 uA | 0.6162 uA | 0.6339 uA |
| Trim bit weights 0 to 4 | 0.99, 1.98, 3.96, 7.93, 15.89% | 0.97, 1.93, 3.86, 7.71, 15.54% | 1.01, 2.01, 4.02, 8.04, 16.11% |
| Largest and smallest trim step | 0.994%, 0.988% | 0.976%, 0.952% | 1.008%, 1.004% |
| Mirror gain | 7.976 | 7.974 | 7.981 |
| Code 1 from idle: into the band, dead time, time constant | 11.94, 7.95, 1.081 us | 12.51, 8.76, 1.017 us | 11.28, 6.73, 1.233 us |
| Code 16 from idle | 1023, 702, 87.0 ns | 1048, 740, 83.5 ns | 1019, 653, 99.0 ns |
| Code 255 from idle | 108.4, 61.4, 12.7 ns | 110.0, 63.6, 12.6 ns | 109.3, 59.5, 13.5 ns |
| Trip current | 1.2807 mA | 1.2806 mA | 1.2809 mA |
| Legs 1, 2 and 3 | 4.74, 4.04, 0.876 kOhm | 5.29, 4.50, 0.956 kOhm | 4.24, 3.62, 0.825 kOhm |
| Transistors' full scale | 1.2721 mA | 1.2518 mA | 1.2890 mA |
| Model's full scale | 1.2732 mA | 1.2530 mA | 1.2901 mA |

"Idle" in the turn-on rows is the gate line at ground with no input, as after a change of CODE
between pulses, not the start of a pulse, whose line is already settled.

The model reads 0.08 to 0.09% high at every corner. The whole difference lies in the unit current,
because the extracted unit cells of the channel carry other junction areas than the schematic row
of the block testbench and source 0.08% less.

The model's gate line follows the DAC lines whatever the group enables, so it is settled at a
pulse's start when CODE was written early, as in the channel. Its turn-on is a dead time and one
time constant fitted at three codes. It does not show the channel's full-scale edge, which is set
by the recovery of VBPC, nor the 0.27 us of a low code from a settled line, and it has an ideal
sink and no mismatch. Those figures come from transistors only, and no row of this datasheet other
than those of the model and of `controller_bench` comes from the model.

### Controller

The controller is checked by three command benches, each at one corner because no analog corner
bears on it. Its own test in Icarus (`make ctrl-test`, 15 cases) also runs in CI ahead of the
sign-off.

| Testbench | Tool | What it checks | Rows |
|---|---|---|---|
| `ctrl_bench` | Verilator, the controller around the model with the model's figures from the block testbenches at tt | The cases below, judged on the cathode and electrode currents, the legs and the controller's outputs | `controller_bench` |
| `ctrl_reset` | Icarus, on the RTL | Starts with every flop and input unknown, and asserts RST_N at power-up, in a calibration, in a pulse and between legs 2 and 3. Counts the output bits that are ever X or Z after reset | `controller_reset` |
| `ctrl_flow` | The stock OpenROAD flow on sky130_fd_sc_hd, one core | Routes the controller, extracts it with the kit's maximum and minimum RC rules and times it at both library corners | `controller_routing` and the four slack rows |

`ctrl_bench` runs every case below in turn on one controller and model, and the trim searches on
five more, each with the untrimmed unit current set off by -20, -2.5, 0, +2.5 or +20%. Three
monitors run through every case. They fail it on current through a closed leg while a cathode
sinks, on cathode current while CAL is high, and on a cathode current that starts before the legs
have been open for a clock.

| Case | Checks |
|---|---|
| `power_up` | Leg 1 alone and no current in reset, and a calibration of at most 30 clocks into the load with EN held through the release |
| `split_refused` | Every invalid SPLIT (4045 values) is refused with ERR, with no current and no closed leg opened |
| `linearity` | Codes 0 to 255 in one pulse, every step positive, each code within 1 ppm of code x I0/255, trimmed full scale within half a trim step of 1.275 mA |
| `split_accepted` | Every valid SPLIT (51 values) at code 255, each cathode at its share of I0 |
| `stim_window` | Requests 5 clocks, 10 ms and 19.999 ms after a pulse's end are refused |
| `two_pulses` | A second pulse on other cathodes on the first edge after the window |
| `stim_held` | STIM held 5 ms gives one pulse of exactly 1000 clocks, then the legs on schedule |
| `discharge` | A 1 ms full-scale pulse, each step at most 127.5 uA, under 100 mV at 20 ms |
| `en_drop_pulse`, `en_drop_calibration` | Dropping EN ends a pulse or aborts a calibration |
| `reset_in_pulse`, `reset_in_window` | A reset stops the current within 300 ns, keeps leg 1 and restarts the leg schedule from the release |
| `reset_window`, `reset_window_after_pulse` | A reset release opens the 20 ms window: requests inside it are refused, the first after it is accepted |
| Searches | TRIM within half a step of 1.275 mA at -2.5, 0 and +2.5%, TRIM 31 or 0 with ERR at -20 and +20% |

The whole-channel testbenches (`channel`, and the smoke test of the d_cosim build) run the
controller through a wrapper that shortens the 20 ms window to 32 clocks, because a transistor run
cannot hold 20,000 idle clocks. The legs still close at 5.5 ms and 9.5 ms there, and every other
testbench and the flow use the full window.

The flow repairs and times the controller at two library corners. The slow one (ss, 100 C,
1.60 V) encloses the core's range, and the fast one (ff, -40 C, 1.95 V) is the kit's fastest.

| Constraint | Value |
|---|---|
| Clock | 1000 ns, 0.1 ns uncertainty |
| Derate | 5% early and late, cells and nets |
| CODE and SPLIT | 200 ns after CLK, driven by buf_2 |
| EN, STIM, CMP, RST_N | at most 20 ns to the first flop, no hold check |
| Outputs | 200 ns before CLK, 50 fF each |

The rows of the three testbenches are in the specification's table above. Their other figures in
the run are these:

| Testbench | Figure | Result | Source |
|---|---|---|---|
| `ctrl_bench` | Checks run, known misses | 13,246, 0 | logic around the model |
| `ctrl_bench` | Untrimmed full scale of the model, TRIM after the search | -0.14%, TRIM 16 | logic around the model |
| `ctrl_bench` | Trimmed full scale at code 255, smallest step of the code walk | -0.14%, 1.000000 LSB | logic around the model |
| `ctrl_bench` | Discharge steps, electrode at 20 ms | 98.8, 107.0 and 106.7 uA, 26.0 mV | logic around the model |
| `ctrl_bench` | Searches at -20, -2.5, 0, +2.5 and +20% | TRIM 31 with ERR, 19, 16, 14, 0 with ERR | logic around the model |
| `ctrl_reset` | Samples | 56,235 | logic |
| `ctrl_flow` | Router DRC, unrouted nets, antenna nets | 0, 0, 0 | routed layout |

The worst setup slack is the 20 ns bound on the asynchronous inputs, and the worst hold slack is
the reset synchroniser's second flop, whose D pin is wired straight to the first. The discharge
steps of `ctrl_bench` lie within 1% of the transistor-level `discharge` testbench at tt, with leg
resistances simulated at tt. The row `discharge_step1` and its neighbours still come from
transistors at every corner.

### Drawn unit array

The array configuration (`signoff/hostim_array.toml`) checks the drawn 16 x 16 array alone, in
the same run.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | 0 errors |
| LVS against `spice/dac_array.spice` | 3196 devices and 37 ports match |
| Extracted wiring, capacitance only | 8,048 fF (commit 9ccaf38, `signoff extract`) |
| `array_walk`, smallest step of the extracted array's code walk across row and column boundaries | 0.621, 0.613 and 0.625 uA at tt, ss_cold and ff_hot |

The walk's testbench holds the extracted array alone, with its bias and a copy of the output
mirror's input written in the testbench from kit devices.

![Unit array with its dummy ring shaded and each slot numbered with its row or column line](dac_array.png)

![One unit cell with its tracks, lanes and VSS shields](unit_cell.png)

### Planted faults

Each planted fault is a patch that signoff applies to a copy of the project, and the named row
must fail on it. Every fault was caught in the run.

| Fault | Slip | Caught by | Figure under the fault |
|---|---|---|---|
| `slow_cascode_gate` | The switch that passes VCN to each output cascode gate drawn at L = 20 um instead of 0.35 um | `fast_edge` | 1.43 us at ss_cold |
| `short_trim_bit4` | Trim bit 4 drawn at half its length, so it carries 31% of IREF instead of 16% | `model_trim_step_max` | 13.8 to 14.5%, above 1.2% at every corner |
| `unreset_trim` | The trim register left out of the reset | `controller_reset` | 5 bits unknown |
| `early_leg1` | The legs switched from the pulse state of the edge that ends the pulse, so leg 1 closes while the current still flows | `controller_bench` | 14 failed checks |
| `last_row_tap` | The loop that taps the row lines ends one line early, so RTN of row line 14's cells is tied to VSS instead of row line 15 | `array_walk` | -9.38 to -9.19 uA, a falling step at every corner |

## Supply current

| Condition | Figure | Source |
|---|---|---|
| Enabled at code zero, tt, power from both supplies | 0.406 mW | `idle` |
| EN low, ff_hot, IREF on | 211.6 uA from VDD, 15.7 uA from VDDH | `standby` |
| EN low, ff_hot, IREF off | 12.5 uA from VDD, 15.7 uA from VDDH | `standby` |
| Full scale, current from VDD and from VDDH | not measured | |

EN low stops calibration and pulses but not the bias. While IREF flows, the bias generator runs
and the 255 unit sources keep dumping their current into VSS. In standby you can switch IREF off,
which leaves the leakage of the unit cells' decoder logic on VDD. On VDDH, the level shifters of
the three closed discharge legs draw about 12.8 uA and the stack bias divider 2.9 uA, and switching
VDDH off removes both. The return of VDDH with VDD up has not been simulated. The controller's own
leakage and clock power are not in these figures. During a pulse the cathode current itself (up
to 1.275 mA) flows from VDDH through the electrode, and no testbench prints the supply currents
then.

## Area

| Block | Device area | Area | Method |
|---|---|---|---|
| `dac_array` | 3,829 um2 | 38,565 um2 | drawn |
| `bias_gen` | 3,464 um2 | 10,393 um2 | estimated |
| `output_stage` | 12,229 um2 | 36,686 um2 | estimated |
| `cal_load` | 8,729 um2 | 26,186 um2 | estimated |
| `comparator` | 739 um2 | 2,218 um2 | estimated |
| `discharge` | 928 um2 | 2,784 um2 | estimated |
| Analog channel | | 116,832 um2 | |
| `hostim_ctrl` | | 16,744 um2 | routed die |
| Channel | | 133,576 um2 | |

Each analog block that is not drawn yet is estimated as three times the sum of W x L over its
transistors and res_high_po resistors, taken from the netlist that the channel testbench simulated
at tt. The drawn array comes to ten times its own device area, because it is mostly small logic
devices and has a dummy ring, while the other blocks hold mostly long matched devices and wide
resistors. The controller's area is the die of its routed layout, about 129.4 um square. Its cells
cover 8,260 um2, 52% of the core, by the flow's log. The channel is therefore about 0.13 mm2, and the estimated blocks are the less
certain part of it.

## Open items

Every row that gates the sign-off is met in the run above, and both configurations end SIGNOFF
PASS. The one item of `signoff/pending` is this:

| Item | Reason |
|---|---|
| `ci_time` | The whole `.ci/run` took 59 minutes in the run above, with five simulations at a time, against an aim of 30 minutes on 8 cores, and its ngspice runs add up to 4.17 CPU-hours against 3 core-hours. |

The plots in this datasheet are written by `doc/plots.py` from the run's own outputs
(`make plots`), and `make area` prints the area table. Both take the sign-off build folder as
`SIGNOFF_BUILD`, by default `build/signoff`, and the area reads the controller's routed layout
from `build/flow` beside it.
