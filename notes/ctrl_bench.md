# Controller bench around the model

`ctrl_bench` runs `hostim_ctrl` in Verilator around the real-number model of the channel and
judges what reaches the electrodes: the model's cathode currents, the discharge legs as the
electrode sees them and the electrode voltage, as well as the controller's own outputs. It is a
command bench of `signoff/hostim.toml` (`python3 -m measure.ctrl_bench`) and feeds the locked row
`controller_bench`, which allows no failed check.

The model takes every parameter (unit current, trim bit weights, mirror gain, turn-on at codes
1, 16 and 255, trip current and leg resistances) from the model bench's block decks, which the
driver runs at the corner that signoff gives it (notes/model.md), so the bench's currents are those
of the transistors at typical. The driver then builds two tops with these values and runs them:

| Top | Contents | Simulated time |
|---|---|---|
| `ctrl_bench` | One controller and model, every case below in turn | 1.27 s |
| `ctrl_bench_trim` | Five controllers and models, each with the unit current scaled to an untrimmed error of -20, -2.5, 0, +2.5 or +20%, and one pulse after the 20 ms window of the reset | 20.02 ms |

Run it alone with

    signoff sim signoff/hostim.toml ctrl_bench --corner tt -j 1

Each failed check prints one line, `FAIL case: what`, and the driver prints these lines again
ahead of its figures. A deck, build or run that fails, or a log whose summary disagrees with its
lines, makes the driver exit non-zero, so the row fails rather than reading zero. The log parser
is tested in `tests/test_ctrl_bench.py`.

| Figure | Meaning |
|---|---|
| `ctrl_bench.failures` | Failed checks, known misses aside |
| `ctrl_bench.known_misses` | Failed checks of the cases on the list of known misses |
| `ctrl_bench.checks` | Checks run in both tops |
| `ctrl_bench.unit_current_ua` and the other figures of the `model` bench's block decks | The model's parameters as the block decks gave them |

## Cases

The host changes its inputs on falling clock edges, so a change reaches the logic through the
synchroniser on the third rising edge after it.

| Case | Checks |
|---|---|
| `power_up` | Leg 1 alone and no current in reset. EN held through the release calibrates, with current in the load and none on a cathode, in at most 30 clocks |
| `reset_window` | STIM as READY rises, and STIM on the last edge of the window of the power-up release: ERR, no cathode current, no closed leg opens |
| `split_refused` | Every invalid SPLIT (4045 values) after that window and before any pulse: ERR, no cathode current, no closed leg opens |
| `linearity` | One pulse on cathode 1 walks codes 0 to 255 through the row and column lines, one code a clock: every step of the settled current positive, every code settling to code x I0/255 within 1 ppm of full scale, full scale settled 5 clocks later, and TRIM the largest code whose full scale lies below the trip current, found bit by bit |
| `split_accepted` | Every valid SPLIT (51 values) at code 255, each on the first edge after the window: each cathode carries its share of I0 and the four add up to I0 within 1 ppm, no ERR, the current starts one edge after the accepting edge and stops with STIM |
| `stim_window` | STIM 5 clocks, 10 ms and 19.999 ms after a pulse's end: ERR, no current, no closed leg opens |
| `two_pulses` | Cathode 1 at code A7, then 2I0/3 and I0/3 on cathodes 3 and 4 on the first edge after the window, with nothing on cathodes 1 and 2 |
| `stim_held` | STIM held for 5 ms: one pulse of exactly 1000 clocks, its charge on the electrode within 1%, then leg 1 one clock after the end and legs 2 and 3 5.5 ms and 9.5 ms after leg 1 |
| `discharge` | A 1 ms full-scale pulse on cathode 4, then 20 ms: the same leg times, each step's peak current at most 127.5 uA, under 100 mV left at 20 ms |
| `en_drop_pulse` | EN dropped in a pulse ends it on the synchronised edge, leg 1 closes a clock later, READY falls. EN raised under the held STIM calibrates and starts no pulse |
| `en_drop_calibration` | EN dropped in calibration stops the load current, no restart. The next calibration ends at the same TRIM |
| `reset_in_pulse` | The cathode current stops within 300 ns of RST_N falling, leg 1 alone, legs 2 and 3 5.5 ms and 9.5 ms after RST_N rises, every step under 127.5 uA, no pulse under a STIM held through the reset |
| `reset_in_window` | The first edge after the window of the last release takes a request. A reset 7 ms after a 1 ms pulse opens leg 2 and keeps leg 1, and the schedule restarts from the release |
| `reset_window_after_pulse` | A 100-clock pulse, a reset 5 ms later with EN held, and STIM 6 ms after the pulse's end: calibrated, refused with ERR, no cathode current |
| `search_-20.0%` to `search_+20.0%` | The search ends at the largest code whose full scale lies below the trip current, found bit by bit, with ERR exactly when that code is 0 or 31, at TRIM 31 and 0 for -20 and +20%, and the pulse carries the full scale of that code |

Three monitors run through every case and fail it once, with the first occurrence, if they see:

- current through a closed leg while a cathode sinks,
- cathode current while CAL is high,
- a cathode current that starts before DIS has held the legs open for a clock.

The model is sampled 20 ns and 400 ns after every rising clock. The first sample sees a leg that
closes while the sink is still falling, the second sees settled currents. A cathode counts as
sinking above 1 uA. The legs carry the sink current less the electrode current across the
capacitor and the electrode resistance, so the bench reads their resistance as
(V_C + I_e x 1.7 kOhm) / (I_sink - I_e). It splits the model's totals of one, two and three legs
(4.74, 2.18 and 0.62 kOhm at tt) at their geometric means, and counts the legs as open above four
times leg 1. The reading needs at least 1 mV across the legs.

## Results

From `signoff sim signoff/hostim.toml ctrl_bench -j 1` at commit cac73dd, on one core (150 s). The
bench's own prints give the rest.

| Figure | Value |
|---|---|
| `ctrl_bench.failures` | 0 |
| `ctrl_bench.known_misses` | 0 |
| `ctrl_bench.checks` | 13246 |
| Untrimmed full scale of the model, TRIM after the search | -1.016%, TRIM 17 |
| Trimmed full scale at code 255 | -0.034% |
| Smallest settled step of the code walk | 1.000000 LSB |
| Discharge steps 1, 2, 3 | 98.9, 107.2, 106.8 uA |
| Electrode after the 1 ms pulse, and at 20 ms | 0.6373 V, 25.98 mV |
| Searches at -20, -2.5, 0, +2.5, +20% | TRIM 31 with ERR, 19, 16, 14, 0 with ERR |
| Trimmed full scale of the three searches inside the range | +0.400%, +0.000%, +0.435% |

The model's legs are now simulated at the corner, and the discharge steps lie within 1.1 uA of the
transistor-level `discharge` bench at typical (97.9, 106.1 and 106.0 uA), whose residue is 25.5 mV.
The bench runs at typical only, so it does not replace that row at the other corners.

Times on one core vary with the load that other jobs put on the machine. Over three runs:

| Step | Time on one core |
|---|---|
| Block decks | 19 to 29 s, and about 70 s since the turn-on, trip and leg decks joined them (one run) |
| Build and run of `ctrl_bench` | 34 to 40 s and 50 to 64 s |
| Build and run of `ctrl_bench_trim` | 18 to 29 s and under 0.1 s, and 2.3 s to run since it waits out the 20 ms window (one run) |
| Whole bench through signoff | 121 to 170 s |

## Known misses

No case is on the list of known misses. `reset_window_after_pulse` was one until every reset
release opened the 20 ms window (notes/controller.md, item 2). The bench still prints the checks of
such a case as `MISS` and counts them in `ctrl_bench.known_misses`.

## Planted fault

`tests/faults/early_leg1.patch` switches the legs from the pulse state of the edge that ends the
pulse, so leg 1 closes on the edge that clears the lines and groups, and after a full window legs 2
and 3 close with it for one clock. The `[[fault]]` entry runs `spec:controller_bench`, whose driver
builds from the patched source. On a clone of commit 59811fd with the patch applied,
`signoff sim signoff/hostim.toml ctrl_bench -j 1` (151 s) read `ctrl_bench.failures` at 14: the
leg-current monitor in nine cases and in the trim searches, the first leg on the end edge itself
in `stim_held` and `discharge`, and step 3 peaking at 274 and 277 uA in `discharge` and
`reset_in_window`.

Other slips were run once by hand, each a patch to a copy of the controller, through both tops
with the model's parameters of the time typed in. Each was caught. The runs came before the trim
top's monitors had a case of their own (`searches`), and before a reset opened the window, so the
counts leave those out.

| Slip | Failed checks | First caught in |
|---|---|---|
| Window counter one bit short (14 bits) | 346 | `split_refused` |
| SPLIT code 5 decoded as 8 devices | 592 | `split_refused` |
| Pulse limit of 1001 clocks | 1 | `stim_held` |
| Leg 2 after 5000 clocks | 4 | `stim_held` |
| GRP_EN kept at the end of a pulse | 8 | `en_drop_pulse` |
| Window left out of the accept | 9 | `stim_window` |
| DIS opened a clock late | 8 | `split_accepted` |
| Search decision inverted | 6 | `linearity` |
| Row lines one row short | 449 | `linearity` |

## Failures met

**Verilator evaluates the logic's combinational blocks at every step of the model.** The
model steps every 10 ns by a delay, and Verilator cannot tell which signals a resumed process
changes, so it evaluates every combinational block of the controller and the model again at each
step. With loops rolled, `ctrl_bench` ran for 102 s. Fix: loops of up to 16 passes are unrolled
for `ctrl_bench`, which then ran for 64 s on the same machine and load. The five-channel
`ctrl_bench_trim` stays rolled, because it runs for 61 us and builds in 25 s instead of 41 s.

**A stopped full scale was still sinking at the second sample.** With the 21/1.4 mirror elements
the output stage's settling constant rose from 15.7 ns to 26.9 ns at tt, because the mirror gate
line's capacitance doubled. The model's current then takes about 190 ns from the clock edge to
fall from full scale below the 1 uA floor, so the sample 200 ns after the edge still counted a
stopped pulse as sinking. Twenty checks failed in the clean-clone run of commit fde6232: each
pulse seemed to stop one clock late, the legs one clock early against it, and the trim bench
held the falling tail (1.1 uA) as the full scale. Fix: the second sample is taken 400 ns after
the edge, 15 settling constants, still ahead of the falling edge on which the bench changes its
inputs. `ctrl_bench` then reads 0 failures over 13,228 checks, and with `early_leg1` applied 13.
