# hostim

hostim is a single-channel current stimulator IP on SKY130 for an implanted functional electrical
stimulation chip. It sinks 0 to 1.275 mA in 5 uA steps from one of four cathodes of a nerve cuff, or
shares it between two to four of them, and returns the charge through a three-step passive discharge
to the anode. The amplitude comes from a fully monotonic 8-bit current-steering DAC whose 255 PMOS
unit sources each decode their own row and column thermometer lines, so a rising code only ever
adds units. A power-up trim brings full scale within 2% of 1.275 mA at the supply and temperature of
the calibration. The channel runs from a 1.8 V core (1.62 to 1.98 V) and a 4.5 to 5.5 V electrode
supply on g5v0d10v5 devices, over 0 to 85 C.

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
`.ci/run` of commit bdc4d17 on 2026-12-22. The unit array is its extracted layout in every bench
that holds it, and every other block is its schematic. Only `model_full_scale` and the
controller's bench use the real-number model.

In that run both configurations end SIGNOFF PASS. Every row that gates them is met, the model's
and the controller's included, and every planted fault is caught. The drawn array is walked on a
bench of its own, with its bias and a copy of the mirror input written in the deck from kit
devices. Each output slice shares the cathode's voltage between a cascode and a stack device, so
the stretch INL rows are met too: 0.54 LSB at tt at worst over ten samples, and 0.11 LSB at ff_hot
with VDD at 1.62 V (notes/output.md, items 10, 12 and 13). Between pulses the controller holds the
DAC lines at CODE with every output group off, so code 1 reaches its band 0.27 us after a pulse
starts at ss_cold (notes/output.md, item 14).

## Sign-off time

The whole sign-off of both configurations does not fit the 30 minutes on 8 cores that it aims at,
and its runs add up to more than 3 core-hours, so it stands in `signoff/pending` as `ci_time`. The
run named under Results took 58 minutes 41 seconds from a clean clone with five simulations at a
time. BSD process accounting (`accton`) over that run gives 4.17 CPU-hours for its 311 ngspice
processes, the planted faults' runs included, and 4.23 CPU-hours for every process. The checks of
`signoff/hostim.toml` took 49 minutes (2920 s), its faults 246 s, and the drawn array's
configuration about 5 minutes. ngspice's own `rusage` times are wall-clock times in this build:
two copies of one deck on one core each reported twice the analysis time of a copy alone.

The 31 runs of `dac_ramp` take about 73% of the run time. In this ngspice build each point of a
DC sweep limits BSIM4 against the device state of two points back, so the code below each row
boundary, the one or two codes after it and the step to column 0 of each row fail to continue and
are solved afresh with gmin stepping, about 750 Newton iterations each (notes/integration.md,
items 8 to 13). A tt sample took 41,700 iterations on average in this run, against 36,952 in the
run of commit 461234e, because the reordered array draws other mismatch values, and the runs beside
it slowed its iterations by up to a factor of two (575 s on average and 1025 s at most, where sample 1
of the deck of commit 461234e took 368 to 380 s alone on the same day). The calibration row now runs at every corner (90 runs instead of 30),
and `model`, `low_code_edge` and `standby` are new or longer.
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
deck at tt with nothing else running on the machine, measured on commit 461234e (mismatch samples
1 and 2 where the row has samples), given only for the decks that print `rusage`.

| Deck | Newton iterations at tt | Alone at tt | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| `dac_ramp` (10 samples) | 41,700 | 326 s | 575 s (up to 1025 s) | 89 s (up to 101 s) | 388 s (up to 414 s), 136 s at 1.62 V |
| `channel` | 20,869 | 416 s | 495 s | 511 s | 488 s |
| `cal_path` (30 samples) |  |  | 7 s (up to 9 s) | 8 s (up to 13 s) | 7 s (up to 9 s) |
| `array_walk` (drawn array) |  |  | 132 s | 45 s | 130 s |
| `cal_settle` |  |  | 90 s | 78 s | 72 s |
| `model` |  |  | 71 s | 75 s | 75 s |
| `cal_gain` |  |  | 46 s | 48 s | 39 s |
| `fast_edge` | 1,318 | 43 s | 42 s | 50 s | 41 s |
| `low_code_edge` |  |  |  | 123 s |  |
| `output_loop` |  |  | 23 s | 28 s | 30 s |
| `standby` |  |  |  |  | 27 s |
| `idle` | 164 | 17 s | 18 s |  |  |
| `split` | 10,481 | 18 s | 16 s | 16 s | 18 s |
| `discharge` | 4,171 | 9 s | 10 s | 11 s | 11 s |
| `steering` (10 samples) | 40 | 2 s | 2 s | 2 s | 2 s |
| `group_match` (30 samples) | 285 | 2 s | 2 s (up to 3 s) |  |  |
| `trim_step` (30 samples) |  |  | 2 s (up to 3 s) |  | 3 s at 0 C and 1.62 V |
| `shifter_wake` |  |  | 3 s | 3 s | 3 s |
| `ctrl_flow` (no corner) |  |  | 177 s |  |  |
| `ctrl_bench` (no corner) |  |  | 113 s |  |  |
| `ctrl_reset` (no corner) |  |  | 8 s |  |  |

The runs of both configurations add up to 4.08 hours by these times, the planted faults aside
(246 s and 139 s for the two configurations' fault checks), and `dac_ramp` takes 73% of it.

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
