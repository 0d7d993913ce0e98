Design review
=============

The plan of hostim was reviewed before any circuit was drawn, from the requirements and the plan
alone. Each finding below is a failing case that the reviewers worked through by hand, with the fix
now in the design and the test or sign-off row that covers it. A second review of the plan added
cases R1 to R5, a review of the first cut and later reviews added cases C1 to C16 in the second
table, and the review of the third landing added cases D1 to D9 in the third.
Rows named here are rows of ``signoff/hostim.toml`` or of the locked limits, and
each figure comes from the schematic unless it says otherwise. Every covering row ran in the
clean-clone ``.ci/run`` of commit bdc4d17 on 2026-12-22, the run that the README and the datasheet
name, and every one of them was met there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the comparator threshold at exactly 127.5 IREF, the trim search truncates and ends up
       to one whole step (0.87 to 1.19%) low, for a budget of up to 2.56%.
     - serious
     - The R_ref branch sinks half a trim step more (IREF/200) while CMP_EN is high, so the
       search rounds.
     - ``trimmed_full_scale`` and ``cal_path_mismatch``
   * - 2
     - At ff_hot the full-scale drop on R_d is 0.45 V, so a 3 mV comparator offset is 0.66%.
     - moderate
     - Input pair of at least 50 um2 per device, offset sigma under 0.75 mV.
     - ``cal_path_mismatch`` (30 mismatch samples at tt, mean plus and minus 3 sigma)
   * - 3
     - res_high_po units 1.41 um wide give 1.45% at 3 sigma on the R_ref to R_d ratio.
     - moderate
     - Units 5.73 um wide, and a cascoded 1:1 IREF copy of 25 units of W/L = 1/20 (500 um2) on
       each side, about 0.15% sigma.
     - ``cal_path_mismatch``
   * - 4
     - The calibration cascodes see V(CAL) near 1 to 1.5 V while cathode 1 sits near 2.3 to
       3.3 V, which moved the current by 1.1 to 1.6% with the first output resistance budget.
     - serious
     - Mirror drains near 0.3 V, long cascodes, at least 0.5 MOhm for the 12 slices together.
     - ``cal_vs_cathode`` at every corner
   * - 5
     - Leg 1 closed on the edge where RT and CT cleared, with GRP_EN still on, and carried
       470 uA for about 40 ns.
     - serious
     - RT, CT and GRP_EN clear together, and leg 1 closes one clock later.
     - Controller tests ``two_pulses`` and ``hazards``; ``discharge`` drives the lines in that order
   * - 6
     - GRP_EN kept the last split, so a pulse on cathode 3 after one on cathode 1 sank full scale
       into cathode 1 for one clock.
     - serious
     - GRP_EN clears at every pulse end, at reset and at calibration start, and loads with the
       release of RT and CT one clock after DIS falls.
     - Controller test ``two_pulses``
   * - 7
     - A reset closed all three legs, which drew 346 uA from a capacitor charged by a cut pulse.
     - serious
     - A reset closes leg 1 only, and the shifters of legs 2 and 3 wake off while VDD is absent.
     - Controller test ``reset_in_pulse``; ``reset_leg1``, ``legs_wake_off`` and
       ``legs_after_wake``
   * - 8
     - An unchecked SPLIT turned on 24 or 48 slices, up to 5.1 mA.
     - serious
     - A pulse is refused, with ERR, unless every field is valid and the devices add up to 12.
     - Controller tests ``invalid_split`` and ``split_sweep`` (all 4096 values)
   * - 9
     - A 3 ms STIM left 1.95 V on the capacitor and a 359 uA first step.
     - serious
     - The controller ends the pulse after 1000 clocks.
     - Controller test ``stim_held``
   * - 10
     - The fast-edge row had no defined start.
     - moderate
     - The row times the current from the edge that releases RT, CT and GRP_EN.
     - ``fast_edge``
   * - 11
     - The model row compared two trim searches, which can stop one code apart.
     - moderate
     - Model and transistors are compared at the same fixed trim code.
     - ``model_full_scale`` (pending: the model is not built)
   * - 12
     - The CPU budget left no room for planted faults.
     - moderate
     - Short benches for faults, and every deck timed (see the README).
     - Bench times in the README
   * - R1
     - EN dropped in a pulse did not end it, and a new rising EN started calibration with
       GRP_EN still loaded, so a cathode sank full scale during the search.
     - serious
     - EN low ends a pulse through the normal end sequence, aborts calibration and clears
       READY. Calibration starts only with GRP_EN clear. An EN held high through a reset
       calibrates again at release.
     - Controller tests ``en_drop_pulse`` and ``en_drop_calibration``
   * - R2
     - A reset in the discharge window after a normal pulse cleared the 20 ms window, so the next
       pulse stacked charge on the capacitor and leg 1 could draw 228 uA.
     - serious
     - Every reset release opens the 20 ms window as a pulse's end does, because the controller
       cannot tell a power-up reset from a later one. The host waits 20 ms after every reset
       release, power-up included (case D5 below).
     - ``controller_bench`` (``reset_window``, ``reset_window_after_pulse``,
       ``reset_in_window``) and the Icarus cases ``reset_window`` and ``reset_in_pulse``
   * - R3
     - STIM was taken as a level, so a held STIM restarted pulses every 20 ms and a refused
       request turned into a pulse when the window expired.
     - serious
     - One request per rising STIM. After a pulse ends or a request is refused, STIM must be
       sampled low before another request counts.
     - Controller tests ``stim_held`` and ``stim_window``
   * - R4
     - The drawn array would have no DRC or LVS sign-off, and its only extracted run, at code
       255, cannot see swapped row or column lines.
     - serious
     - A configuration of kind analog for the array, with DRC, LVS and an extracted code walk
       across row and column boundaries, and a planted layout fault aimed at it.
     - ``array_walk`` in ``signoff/hostim_array.toml``, with its DRC, LVS and extraction, and the
       planted fault ``last_row_tap``
   * - R5
     - The 2% budget left out the mismatch between group 1, which is trimmed, and the mirror
       devices of cathodes 2 to 4.
     - moderate
     - Budget the group-to-group mismatch: with quantisation (0.6%) and cathode against CAL
       (0.3%) taken as systematic and the offset (0.5%), ratio and copy (0.4%) and group terms
       added as root sum square, the groups may differ by 0.9% at most. Each slice has two
       15/1 devices, 360 um2 a group, more than the 240 um2 the case assumed.
     - ``group_match`` (30 mismatch samples at tt, mean plus 3 sigma)

Review of the first cut
-----------------------

The first cut was reviewed as built, from its schematics, benches and sign-off report. Each case
below was shown on a run of the first cut. The figures given for a fix come from the clean-clone
run of commit 98588e2 for C1 to C14, except C10, and from the run of commit 461234e named above
for C10, C15 and C16, unless the case names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ``dac_ramp`` held IOUT with a source, swept the output stage from another, and joined the
       curves in Python, so two ideal sources stood between the array and the output stage.
     - serious
     - One circuit: the array drives the mirror reference, and the figure is the cathode 1 current
       into 1.7 kOhm to VDDH. One static XSPICE instance puts the sweep on ngspice's event-driven
       DC path, and the sweep runs from full scale down.
     - ``monotonic``, ``dnl`` and ``inl``
   * - C2
     - The low trim bits were units in series. Bit 0 gave 0.91 to 0.93% and every fourth step
       1.16 to 1.21%, up to 1.36% with mismatch, so the search could end 0.86% low against 0.6%.
     - serious
     - Every bit is built from parallel units on a 1% reference (16 units fed with 0.16 IREF
       through a PMOS turn-around pair).
     - ``trim_step_max`` and ``trim_step_min`` (30 samples at tt, 3 sigma)
   * - C3
     - The IREF copy ran near weak inversion (0.28% sigma), and the trip row passed only because
       10 samples missed the tail (mean minus 3 sigma was -1.19% against 0.9%).
     - serious
     - Units of W/L = 1/20 at the same area. The row takes 30 samples at 3 sigma, and its bench
       reads the CAL current of the real output stage in calibration.
     - ``cal_path_mismatch``
   * - C4
     - With VDD absent, the leg switches turned on before the wake-up device tipped the latch:
       325 uA from a 0.65 V electrode on a 100 us VDDH ramp, 257 uA on a 10 ms ramp at ss_cold.
       The row averaged the current after the latches flipped and read 8 pA.
     - serious
     - A pfet_g5v0d10v5 0.42/10 keeper from VDDH to OUTB with its gate on VDD. The row takes the
       peak over the whole ramp, 100 us and 10 ms, against 1 uA, under 1% of the step limit.
     - ``legs_wake_off`` at every corner
   * - C5
     - The legs' res_high_po were 2 um wide, a width that the kit's Magic rules cannot draw.
     - moderate
     - Every leg resistor is 2.85 um wide, with its length scaled by 1.425.
     - ``discharge`` at every corner and at the crossings
   * - C6
     - ``fast_edge`` timed only the first crossing of 97.5%, so ringing and creep after it went
       unjudged, and no row showed the output reference loop's stability.
     - moderate
     - The edge is judged until the current last leaves a 2.5% band, and the step overshoot
       stands for the loop's stability: under 10% on a second-order step means a phase margin
       of about 60 degrees or more. The ringing of the first cut did not recur once VSW was tied
       to VSS. The loop cannot be broken without a probe inside ``output_ref``, so
       ``output_loop`` puts a small signal on IREF at full scale and divides the mirror input's
       response by V(VBP). A peak under 2.3 dB above its low-frequency value means a phase
       margin of about 45 degrees or more for a two-pole loop.
     - ``edge_in_band`` (ss_cold), ``edge_overshoot`` and ``loop_peaking`` (every corner)
   * - C7
     - VSW jumped to 0.235 V at the release and left the cascode 53 mV for about 150 ns.
     - moderate
     - The switch and decoder low level is VSS inside the unit cell, and the VSW generator is
       gone. ``fast_edge`` prints how far VBP, VBPC and a cell's common node stand from their
       final values 1 us after the release.
     - ``edge_bias_vbp``, ``edge_bias_vbpc``, ``edge_bias_common`` (printed)
   * - C8
     - The untrimmed error was a ratio of the drops on R_d and R_ref, not the electrode current.
     - minor
     - ``cal_gain`` prints the cathode 1 current at TRIM 16 into 1.7 kOhm at every corner. The
       locked row still reads the channel bench's ratio, because benches share no results.
     - ``untrimmed_cathode``; listed in ``signoff/pending``
   * - C9
     - The output stage had no ground-rail resistance, and 1 mV between the reference's ground
       and a slice's moves that slice by about 1.1%.
     - moderate
     - The rail is modelled as 20 um of met3 along the 48 slices, tapped at the centre beside the
       reference. The slices stand in blocks of eight ordered by group 1 2 3 4 4 3 2 1, so every
       group has the same mean distance from the tap.
     - ``group_match`` (30 samples at tt, 3 sigma)
   * - C10
     - At ff, 85 C and 1.62 V the code walk stepped 5.37 uA near code 16 and 5.0 uA near full
       scale, and code 128 lay 0.91% of full scale high.
     - moderate
     - Cause: impact ionization in the g5v0d10v5 slice cascodes, whose drains sit near VDDH at
       low codes. The mirror gain fell from 8.41 at code 1 to 8.01 at full scale. A 120/2
       cascode cut it only from 5.0 to 4.4%. Each slice now has a second g5v0d10v5 device
       between its cascode and the cathode, gate near 2/3 VDDH, so no conducting device sees
       more than about 3.15 V. The INL reads 0.56 LSB at tt and 0.11 LSB at ff_hot with
       VDD at 1.62 V.
     - ``inl`` and ``inl_fast_low_supply`` (stretch, printed)
   * - C15
     - With code 255 at TRIM 16 and each active cathode into its own 1.7 kOhm to VDDH, four
       cathodes at I0/4 each delivered 4.9% more than a quarter of one cathode's full scale at
       ff_hot (2.3% at tt), and I0/2 and I0/2 1.64% more. A cathode with a small share sits near
       VDDH, where its single cascodes carry impact-ionization current. No row saw it:
       calibration trims group 1 at V(CAL), ``trimmed_full_scale`` uses one cathode, and
       ``cathode_matching`` holds the cathodes at 0.85 V.
     - serious
     - The stacked slice of C10. Every valid split now lies within 0.26% of its share. With the
       stack in, ``group_match`` read 1.02% at 3 sigma against 0.9%, a new draw on groups that
       had no margin, so every mirror and reference element is 21/1.4 instead of 15/1, which
       doubles the area at the same W/L.
     - ``split_accuracy`` (all 51 valid SPLIT words, every corner) and ``group_match``
   * - C16
     - The code sweep of the whole channel took 20,018 to 26,795 Newton iterations a tt mismatch
       sample, and ``dac_ramp`` held 56% of the sign-off's run time. In this ngspice build each
       DC sweep point limits BSIM4 against the device state of ``maxord`` + 1 points back, so
       codes after a change fail to continue and are solved afresh with gmin stepping.
     - moderate
     - ``dac_ramp`` sets ``maxord=1`` and ``noopiter`` (9 to 19% fewer iterations, currents
       unchanged to 11 pA). The trim sweeps continue from the last code (11,683 iterations to
       1,604). ``steering``, ``group_match``, ``split`` and ``discharge`` hold the output stage
       and bias generator instead of the whole channel. The stacked slice doubles the code
       sweep's iterations again, so the sign-off does not yet fit its time.
     - The README's bench-time table, from the clean-clone run of commit bdc4d17; ``ci_time`` in ``signoff/pending``
   * - C11
     - At ff_hot, V(CAL) and V(REF) still drifted 1.7 us after CAL rose, and CMP changed twice
       within the first trial.
     - moderate
     - None needed in the analog path. The synchronised controller samples CMP 3 clocks after
       each change, and a whole-channel run of the first two trials in that timing leaves at most
       1.2% of a trim step at each sampling edge.
     - ``cal_trial_settling`` at every corner
   * - C12
     - STIM, EN and CMP entered the logic unsynchronised, so a change close to a clock edge could
       reach part of the state machine one clock before the rest.
     - serious
     - Two flops on each of them. The current starts 3 to 4 clocks after STIM rises, and a trial
       takes 5 clocks, so calibration takes 28.5 us.
     - ``controller_bench``; the controller's Icarus test; ``calibration_time`` (stretch)
   * - C13
     - The reset released asynchronously, so flops could leave reset on different clock edges.
     - moderate
     - Reset asserts at once and releases on the second rising clock edge after RST_N rises. The
       host holds RST_N low until both supplies are up.
     - ``controller_reset``, which starts from unknown flops and counts unknown outputs
   * - C14
     - A trim search that ended at TRIM 0 or 31 gave no lasting sign, because the next accepted
       request cleared ERR.
     - moderate
     - A search that ends at 0 or 31 raises ERR, and it stays high until the next calibration
       starts. An accepted request clears only a refusal.
     - ``controller_bench`` (searches at -20% and +20% untrimmed error) and the case
       ``range_error`` of the controller's Icarus test

Review of the third landing
---------------------------

The third landing was reviewed from every block, the layout, the controller, the model and the
flow, with benches rerun at other seeds and at the crossings. The figures given for a fix come from
the clean-clone run of commit bdc4d17.

.. list-table::
   :header-rows: 1
   :widths: 5 45 10 25 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ss_cold the R_ref copy's cascode gate was a replica of the IREF diode plus a cascode
       V_GS, 1.57 V on a 1.62 V supply. Its bias device kept 47 mV against a V_DSAT of 159 mV, the
       cascode was in triode and the series switch held the copy's top at 0.755 V, so the copy
       sat at 0.709 V against the diode's 0.845 V and carried 10.015 uA instead of 10.05 uA. The
       trip read -0.36% without mismatch and -1.02% at 3 sigma over 30 samples, outside 0.9%,
       while ``cal_path_mismatch`` ran at tt alone.
     - serious
     - The IREF diode has its own cascode on the copy's gate, and that gate sits one cascode V_GS
       above an LVT diode, so both mirror drains sit at 0.39 to 0.50 V (gate 1.29 V at ss_cold,
       334 mV on its bias device). The trip ramp is widened so that a sample with a low mirror
       gain still trips.
     - ``cal_path_mismatch`` at every corner (30 samples, 3 sigma)
   * - D2
     - Low codes took microseconds to turn on. The controller cleared the row and column lines
       between pulses, so at each pulse start the mirror gate line (about 25 pF) charged from the
       code's few unit currents: 6.0 us into the 2.5% band at code 1 and 1.75 us at code 4 at
       ss_cold, on an output stage with half today's gate area and no array.
     - moderate
     - The controller holds the lines at CODE whenever it is enabled and calibrated, with every
       group off, so the code's units settle the line between pulses at no extra power. A MIM
       capacitor of 1.7 x 1.7 um in each slice, driven by the slice's inverted enable, takes back
       the charge that the mirror drains give the line as the cascodes turn on (8.7 mV at code 1
       without it).
     - ``low_code_edge`` (ss_cold, extracted array); the controller's Icarus cases check the lines
       at each pulse's start and end
   * - D3
     - No testbench showed what the channel draws with EN low. EN low leaves every IREF-fed
       block running, and the legs' level shifters draw from VDDH while the legs are closed.
     - minor
     - ``standby`` runs the whole channel with EN low at ff_hot, with IREF on and off, and prints
       each supply's current. The datasheet says what the host can switch off.
     - ``standby_vdd``, ``standby_vddh``, ``standby_vdd_no_iref``, ``standby_vddh_no_iref``
       (printed)
   * - D4
     - ``model_trim_step`` judged the mean step (I31 - I0)/31, so a trim MSB at half its weight
       passed with a mean of 0.74% while it steps -7% from TRIM 15 to 16. The model also took
       typed figures for the trip and the legs, and one time constant that turned code 1 on in
       99 ns where the output stage took 11.5 us from idle.
     - moderate
     - The model takes five trim bit weights, a turn-on at codes 1, 16 and 255, the ``cal_path``
       trip current and the three leg resistances, all from block testbenches at the same corner.
       ``model_trim_step_max`` and ``model_trim_step_min`` hold every step at every corner, and
       ``short_trim_bit4`` aims at ``model_trim_step_max`` (14.2% under the fault at tt).
     - ``model_trim_step_max``, ``model_trim_step_min``, ``model_full_scale``,
       ``controller_bench``
   * - D5
     - A reset within 20 ms of a pulse's end let the next pulse stack charge (case R2).
     - serious
     - Every reset release opens the 20 ms window as a pulse's end does. The host waits 20 ms
       after every reset release, power-up included.
     - ``controller_bench`` (``reset_window``, ``reset_window_after_pulse``,
       ``reset_in_window``) and the Icarus cases ``reset_window`` and ``reset_in_pulse``
   * - D6
     - The centre-out row and column order cancels a linear gradient, but under a radial
       quadratic gradient its integral error is 2,162 gradient units, against 1,116 for plain
       order, while its comment claimed the opposite.
     - moderate
     - The order 11 2 13 3 8 12 0 9 6 15 7 1 10 5 14 4, the best of a seeded local search in
       ``layout/line_order.py`` against x, y, diagonal and radial gradients: 6.9, 62.7, 62.6 and
       328.1 gradient units, against 7.5, 112.9, 105.9 and 2,161.7 for centre-out.
     - ``tests/test_line_order.py`` and the table in ``notes/layout.md`` (``make line-order``)
   * - D7
     - The CTJ lane ran 0.62 um beside IOUT over the whole column height while DUMP had no
       switching neighbour, so IOUT coupled 162 fF to the column lines against 19.5 fF for DUMP.
     - moderate
     - A VSS shield lane beside IOUT and beside DUMP at the same 0.65 um pitch, tied to VSS in
       every cell row. The column-line coupling is now 1.5 fF for IOUT and 0.2 fF for DUMP.
     - ``python3 -m measure.coupling`` on the extraction, DRC and LVS in
       ``signoff/hostim_array.toml``, and ``fast_edge``
   * - D8
     - ``array_walk`` held ``bias_gen``, ``output_ref``, ``cal_load`` and the comparator, which
       will not be drawn, so the array's configuration could never pass. The layout fault was a
       typed exchange of two pin names.
     - moderate
     - The walk's testbench biases the array from a cascoded PMOS diode and a VBPC diode fed from
       a 10 uA reference through an nfet mirror, and loads IOUT with a copy of the mirror input,
       all kit devices in the deck. The configuration lists only ``unit_cell``. The fault
       ``last_row_tap`` ends the row-tap loop one line early.
     - ``array_walk`` and the fault ``last_row_tap`` in ``signoff/hostim_array.toml``
   * - D9
     - The array picture showed the whole array at 900 pixels with clipped labels, and neither
       the dummy ring nor the line order could be read.
     - minor
     - ``layout/plot.py`` draws the array with the dummy ring shaded and each slot numbered with
       its line, and a close-up of one unit cell, both 800 pixels wide.
     - ``make pictures``
