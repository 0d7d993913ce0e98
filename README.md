# hostim

hostim is a single-channel current stimulator IP on SKY130 for an implanted functional electrical
stimulation chip. It sinks 0 to 1.275 mA in 5 uA steps from one of four cathodes of a nerve cuff, or
shares it between two to four of them, and returns the charge through a three-step passive discharge
to the anode. The amplitude comes from a fully monotonic 8-bit current-steering DAC whose 255 PMOS
unit sources each decode their own row and column thermometer lines, so a rising code only ever
adds units. A power-up trim brings full scale within 2% of 1.275 mA. The channel runs from a 1.8 V
core (1.62 to 1.98 V) and a 4.5 to 5.5 V electrode supply on g5v0d10v5 devices, over 0 to 85 C.

```
 IREF 10 uA                 VDD                                     VDDH = ANODE
    |                        |                                            |
+---v------+ VBP VBPC     +--v-----------+ IOUT 0..159 uA +---------------+--------+
| bias_gen |------------->| dac_array    |--------------->| output_stage, gain 8   |--> CATH1..4
| 5-bit    | IB_CN        | 16 x 16      |                | 4 groups x 12 slices   |
| trim     |------------------------------------------+-->| calibration cascodes   |--> VCAL
+--^--+----+              +--^------^----+            |   +--^---------------------+     |
   |  | IRC (to VREF)        | RT   | CT              |      | GRP_EN[47:0], CAL        |
   |  +-----------------+    |      |                 |      |                          v
+--+--------------------|----+------+-----------------+------+---+   +-------------------+
| hostim_ctrl: trim search, thermometer, split check, pulse limit |<--| cal_load, comparator |
|              and discharge timing                                |CMP+-------------------+
+--^-----------------------------------------+--------------------+
   | CLK RST_N EN STIM CODE[7:0] SPLIT[11:0]  | DIS[2:0]
                                      +-------v---------+
                                      | discharge: three level shifters, |
                                      | 4 cathodes x 3 legs to the anode |
                                      +------------------+
```

The leaf cells are xschem schematics in `xschem/`, the levels above them hand-written SPICE in
`spice/`, and the controller is synthesisable SystemVerilog in `rtl/`. In the whole-channel bench the
controller runs in ngspice through d_cosim and Verilator, and it goes through the stock OpenROAD
flow on sky130_fd_sc_hd by `flow/ctrl_flow.py`. The 16 x 16 unit array is drawn by a Magic Tcl
script, and every bench that contains it simulates its extracted netlist.

![Unit array with its dummy ring shaded and each slot numbered with its row or column line](doc/dac_array.png)

## Results

The [datasheet](doc/datasheet.md) gives every figure of the specification and of the project's own
rows at each corner, with the netlist or model that it comes from, the pending rows with their
reasons, the area and the plots. Its figures come from one run of `make test`, a clean-clone
`.ci/run` of commit 461234e on 2026-12-22. The unit array is its extracted layout in every bench
that holds it, and every other block is its schematic. Only `model_full_scale` and the
controller's bench use the real-number model.

In that run the channel's configuration ends SIGNOFF PASS. Every row that gates it is met, the
model's and the controller's included, and every planted fault is caught. The drawn array's
configuration ends SIGNOFF OPEN on its walk, whose bench still holds schematic blocks
(`signoff/pending`). Each output slice shares the cathode's voltage between a cascode and a stack
device, so the stretch INL rows are met too: 0.56 LSB at tt at worst over ten samples, and
0.11 LSB at ff_hot with VDD at 1.62 V (notes/output.md, items 10, 12 and 13).

## Sign-off time

The whole sign-off of both configurations does not yet fit the 30 minutes on 8 cores that it
aims at, and its runs add up to just over 3 core-hours, so it stands in `signoff/pending` as
`ci_time`. The run named under Results took 44 minutes from a clean clone with five simulations at
a time, and 3.24 CPU-hours summed over every process (`/usr/bin/time` around `.ci/run`). The
checks of `signoff/hostim.toml` took 36 minutes of it. Its runs add up to 2.97 hours and the drawn
array's walk to 0.09 hours, the planted faults aside (94 s and 156 s for the two configurations'
fault checks). Those sums are ngspice's own elapsed time (`rusage`) where the deck prints it, and
otherwise the time from the run's folder to its last file. The same decks with six simulations at a time took
39 minutes and 3.39 CPU-hours (commit fde6232), but six runs of 4.1 GB each left no memory free,
so `make test` now gives each job 4.3 GB.

The 30 runs of `dac_ramp` take about 76% of the run time. In this ngspice build each
point of a DC sweep limits BSIM4 against the device state of two or three points back, so a code
whose lines switched still disturbs the next ones, and some codes are solved afresh with gmin
stepping (notes/integration.md, items 8 to 13). The stacked slice adds such codes: a tt sample
now takes 36,952 Newton iterations on average, where the single cascode took 18,251 and 21,768
for samples 1 and 2 with the same options.
The measures in place are device bypass in the transient decks and in the ramp, whose false points
are swept again without it, ngspice's event-driven DC path for the sweeps, `maxord=1` and
`noopiter` in the code and trim sweeps, a ramp swept from full scale down, block testbenches of
the output stage for `steering`, `group_match`, `split` and `discharge`, step limits of 20 ns in
`fast_edge` and 500 ns in `idle`, a whole-channel record of 89 us, and calibration trials whose
step may grow to 100 ns in the holds.

## Running it

You need the tools of the `chip` machine (ngspice 45 with d_cosim, xschem, Verilator, Icarus
Verilog, Yosys with `read_slang`, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME`, the
sky130A PDK under `$PDK_ROOT`) and `signoff`, the project's sign-off command. Only a
run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on
the items listed in `signoff/pending`.

Run the whole channel at typical (power-up, calibration and one pulse on cathode 1):

    make channel

Run the controller's bench, its reset test and its flow (6 to 8 minutes on one core, outputs
in `build/flow/`):

    make ctrl-test ctrl-reset
    python3 flow/ctrl_flow.py

Run every test and the whole sign-off of both configurations, as CI does:

    make test

`.ci/run` installs what is missing, builds everything from source and then runs `make test`.

## Operation

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V core and ground |
| VDDH | supply | 4.5 to 5.5 V compliance supply |
| IREF | in | 10 uA reference current into the pin |
| ANODE | inout | Electrode anode, tied to VDDH outside |
| CATH1 to CATH4 | out | Cathode sinks through 2 uF safety capacitors |
| CLK | in | 1 MHz clock |
| RST_N | in | Reset, active low, asserted at once and released on the second rising CLK |
| EN | in | Channel enable; a rising EN, or EN high at reset release, starts calibration |
| STIM | in | A rising STIM requests a pulse, which lasts while STIM is high, at most 1000 clocks |
| CODE[7:0] | in | Amplitude, 5 uA x CODE, followed one clock late between pulses and during a pulse |
| SPLIT[11:0] | in | 3 bits per cathode: 0, I0/4, I0/3, I0/2, 2I0/3, 3I0/4, I0 (codes 0 to 6) |
| READY | out | Calibration done |
| ERR | out | The last request was refused, or the last trim search ended at 0 or 31 |

Hold RST_N low until both supplies are up, because the flops power up in an unknown state. EN,
STIM and the comparator output each pass a two-flop synchroniser. A rising EN starts calibration
two to three clocks later, and READY rises 28 to 29 clocks after EN. A search that ends at TRIM 0
or 31 raises ERR, which then stays high until the next calibration starts, whatever requests come
in between.

A pulse request is taken once per rising STIM with READY high. It is refused, with ERR, when a
SPLIT field is 7, when the fields do not add up to I0, or when it comes within 20 ms of the end of
the last pulse or of a reset release. An accepted request clears the ERR of a refusal. Between
pulses the DAC lines follow CODE with every output group off, so the mirror is settled when a pulse
starts. Write CODE at least 20 us before STIM, because a low code settles the mirror's 25 pF gate
line slowly. The current starts three to four clocks after STIM rises and stops two to three clocks
after STIM falls. SPLIT and CODE are not
synchronised, so hold SPLIT steady from the rise of STIM until the current starts. When a pulse
ends, the discharge legs close 1 clock, 5.5 ms and 9.5 ms later. Dropping EN ends a pulse in the
same way and aborts a calibration. Every reset release opens the 20 ms window as a pulse's end
does, because the controller cannot tell a power-up from a reset that cut a pulse, so you must
wait 20 ms after every reset release, power-up included, before the first STIM.

## Bench times

Time of one run of each deck, one thread, in the run named under Results with five runs at a
time on the machine (mean over the mismatch samples where a row has them, and the longest run).
The time is ngspice's own elapsed time (`rusage`) where the deck prints it, and otherwise the time
from the run's command file to its last file, which includes loading the netlist and any wait for
a free job. The iterations are ngspice's Newton iterations of the tt runs. "Alone" is the same
deck at tt with nothing else running on the machine (mismatch samples 1 and 2 where the row has
samples), given only for the decks that print `rusage`.

| Deck | Newton iterations at tt | Alone at tt | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| `dac_ramp` (10 samples) | 36,952 | 326 s | 389 s (up to 602 s) | 73 s (up to 79 s) | 336 s (up to 525 s), 131 s at 1.62 V |
| `channel` | 21,180 | 416 s | 443 s | 436 s | 426 s |
| `cal_settle` |  |  | 74 s | 71 s | 85 s |
| `fast_edge` | 1,209 | 43 s | 39 s | 44 s | 37 s |
| `model` |  |  | 29 s | 34 s | 24 s |
| `cal_gain` |  |  | 32 s | 36 s | 24 s |
| `output_loop` |  |  | 22 s | 26 s | 17 s |
| `idle` | 151 | 17 s | 18 s |  |  |
| `discharge` | 4,134 | 9 s | 8 s | 9 s | 8 s |
| `steering` (10 samples) | 44 | 2 s | 2 s | 2 s | 2 s |
| `group_match` (30 samples) | 309 | 2 s | 2 s |  |  |
| `split` | 10,787 | 18 s | 17 s | 15 s | 17 s |
| `trim_step` (30 samples) |  |  | 2 s (up to 3 s) |  |  |
| `cal_path` (30 samples) |  |  | 6 s (up to 7 s) |  |  |
| `shifter_wake` |  |  | 3 s | 3 s | 3 s |
| `ctrl_flow` (no corner) |  |  | 163 s |  |  |
| `ctrl_bench` (no corner) |  |  | 56 s |  |  |
| `ctrl_reset` (no corner) |  |  | 2 s |  |  |

The runs of `signoff/hostim.toml` add up to 2.97 hours, the planted faults aside (94 s for the
four faults' check), and `dac_ramp` takes 76% of it. The array's own configuration adds 0.09 hours
for its three walks. A ramp sample that runs beside four others takes about 5 to 20% longer than
alone (tt samples 1 and 2: 388 and 349 s against 316 and 336 s, with the same iterations).

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, drawn and edited in xschem |
| `spice/` | `dac_array` (written by `generators/dac_array.py`, `make array`), `output_stage`, `discharge` and the top `hostim_channel` |
| `layout/` | Magic Tcl script of the 16 x 16 unit array (`make layout`) and its picture script |
| `rtl/`, `mk/rtl.mk` | Controller, its d_cosim wrapper and their build |
| `model/` | Real-number SystemVerilog model of the analog channel |
| `benches/` | ngspice decks of the sign-off rows, and the model's own decks and SystemVerilog benches |
| `measure/` | The figures that the decks' post scripts and the model bench print, the curves and area for the datasheet, with tests in `tests/` |
| `signoff/` | Sign-off configurations (`hostim.toml` for the channel, `hostim_array.toml` for the drawn array), locked limits and the pending list |
| `doc/` | Datasheet, design review table, and the plots (`make plots`, from a sign-off run's outputs) |
| `notes/` | Design notes of each block, with the design failures met |
