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

![Unit array with its dummy ring and line buffers](doc/dac_array.png)

## Results

Every figure below comes from one run of `make test` by `.ci/run` in a clean clone of commit
f280203 on 2026-12-21. The unit array is its extracted layout in every bench that holds it; every
other block is its schematic. No figure comes from a model. Rows with samples ran fixed-seed
mismatch samples at each listed corner: the worst sample is given, or mean and 3 sigma where the
row says so.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Smallest DAC step (monotonic), 10 samples | at least 0.01 LSB | 0.949 | 0.953 | 0.941 |
| Largest DNL, 10 samples | at most 0.5 LSB | 0.090 | 0.061 | 0.161 |
| Largest INL (stretch), 10 samples | at most 1 LSB | 1.85 (unmet) | | |
| Full scale after trim, into 1.7 kOhm | within 2% | -0.06% | -0.68% | -0.02% |
| Full scale before trim, calibration path at TRIM 16 (printed) | none | -1.06% | -2.27% | -0.08% |
| Calibration time (stretch) | at most 30 us | 21.5 us | 21.5 us | 21.5 us |
| Worst amplitude error over the code walk | at most 2% of full scale | 0.29% | 0.68% | 0.71% |
| Fast edge, 97.5% of full scale, extracted array | at most 1 us | | 0.286 us | |
| Cathode matching, I0/2 and I0/2 at 0.85 V, 10 samples | at most 4% of I0 | 0.33% | 0.35% | 0.30% |
| Discharge steps 1, 2, 3 | at most 127.5 uA each | 97.9, 106.1, 106.0 uA | 88.9, 101.5, 108.5 uA | 107.2, 109.8, 102.0 uA |
| Residue 20 ms after the pulse | at most 100 mV | 25.5 mV | 28.4 mV | 23.0 mV |
| Idle power, enabled at code zero | at most 0.8 mW | 0.395 mW | | |
| Model against transistors | within 1% | not built | | |
| Controller bench around the model | | not built | | |

The project's own rows, in the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Full scale at TRIM 16, cathode 1 into 1.7 kOhm (printed) | none | -1.04% | -2.56% | -0.01% |
| Calibration trip point (offset, ratio, IREF copy), 30 samples, mean and 3 sigma | within 0.9% | -0.63% to +0.48% | | |
| Largest trim step, 30 samples, mean plus 3 sigma | at most 1.2% | 1.15% | | |
| Smallest trim step, 30 samples, mean minus 3 sigma | at least 0.5% | 0.77% | | |
| Smallest trim step at ff, 0 C and 1.62 V | at least 0.5% | | | 0.97% |
| Trial residue at the comparator's sampling edge, share of a trim step | at most 10% | 0.076% | 0.070% | 0.13% |
| Group 1 into V(CAL) against cathode 1 at VDDH - 2.17 V | within 0.3% | 0.065% | 0.062% | 0.099% |
| Cathodes 2 to 4 against cathode 1 with the ground rail, 30 samples, mean plus 3 sigma | at most 0.9% | 0.83% | | |
| Edge in its 2.5% band for good, extracted array | at most 1 us | | 0.286 us | |
| Step overshoot at full scale | at most 10% | 1.97% | 1.89% | 1.65% |
| VBP, VBPC and a cell's switch node 1 us after the release, from final (printed) | none | 2.2, 23.0, 0.69 mV | 2.2, 18.3, 0.74 mV | 2.2, 28.3, 0.71 mV |
| Largest INL at ff_hot and 1.62 V (stretch) | at most 1 LSB | | | 3.09 (unmet) |
| Leg 1 alone from 0.65 V, as after a reset | at most 127.5 uA | 100.9 uA | 93.1 uA | 109.4 uA |
| Peak leg current over 100 us and 10 ms VDDH ramps with VDD at 0 | at most 1 uA | 0.076 uA | 0.042 uA | 0.37 uA |
| Leg 2 of four cathodes after VDD rises | at least 150 uA | 237 uA | 227 uA | 246 uA |

The drawn array, from `signoff/hostim_array.toml` in the same run:

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | 0 errors |
| LVS against `spice/dac_array.spice` | match |
| Area | 38,565 um2 |
| Extracted code walk across row and column boundaries, smallest step | 0.620 / 0.611 / 0.626 uA at tt / ss_cold / ff_hot, so every step is positive; the row stays pending while its bias generator and mirror reference are schematics |
| Planted fault, row lines 14 and 15 exchanged | caught by the walk (358 s for the faults check) |

The controller's reset test and flow come from `signoff sim signoff/hostim.toml ctrl_reset
ctrl_flow` on the commit that brought them, outside a whole run. The flow took 6.0 to 6.3 minutes on
one core alone and 6.9 minutes beside a channel run.

| Row | Limit | Result |
|---|---|---|
| Output bits unknown after a reset, Icarus | 0 | 0 |
| Routing violations (DRC, unrouted nets, antennas), stock OpenROAD flow on sky130_fd_sc_hd | 0 | 0 |
| Worst setup slack, ss 100 C 1.60 V, maximum RC, 5% derate | at least 0 | 19.36 ns |
| Worst hold slack, ss 100 C 1.60 V, maximum RC, 5% derate | at least 0 | 0.519 ns |
| Worst setup slack, ff -40 C 1.95 V, minimum RC, 5% derate | at least 0 | 19.80 ns |
| Worst hold slack, ff -40 C 1.95 V, minimum RC, 5% derate | at least 0 | 0.112 ns |

The synchronisers on EN, STIM and CMP lengthen calibration. With them, `channel` at tt alone gave
28.5 us of calibration time, -0.063% full scale after trim and a worst amplitude error of 0.29%
of full scale. The other corners have not been run again.

The locked untrimmed row reads the calibration path's ratio of the drops on R_d and R_ref at the
first trial, because no pulse reaches a cathode before calibration and benches share no results.
The cathode 1 current at TRIM 16 is the row above it in the second table, from `cal_gain`. The INL
rows exceed 1 LSB because impact ionization in the slice cascodes, whose drains sit near VDDH at
low codes, raises the mirror gain from 8.01 at full scale to 8.41 at code 1. These rows are
stretch rows and gate nothing, and the fix is listed in `signoff/pending`.

## Sign-off time

The whole sign-off of both configurations does not yet fit the 30 minutes on 8 cores and the
3 core-hours of CPU that it aims at, and it stands in `signoff/pending` as `ci_time`. The run named
under Results took 95 minutes from a clean clone, with six simulations at a time, because
each deck that holds the extracted array takes 3.8 GB in ngspice. The 30 runs of `dac_ramp` take
about two thirds of it: the low codes of the sweep still need gmin stepping. The measures that
are in place are device bypass in the transient decks and in the ramp, whose false points are
swept again without it, ngspice's event-driven DC path for the sweeps, a ramp swept from full
scale down, and a 20 ns step limit in `fast_edge` and 500 ns in `idle`.

## Running it

You need the tools of the `chip` machine (ngspice 45 with d_cosim, xschem, Verilator, Icarus
Verilog, Yosys with `read_slang`, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME`, the
sky130A PDK under `$PDK_ROOT`) and `signoff`, the project's sign-off command. Only a
run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on
the items listed in `signoff/pending`.

Run the whole channel at typical (power-up, calibration and one pulse on cathode 1):

    make channel

Run the controller's bench, its reset test and its flow (about 6 minutes on one core, outputs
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
| CODE[7:0] | in | Amplitude, 5 uA x CODE, followed during the pulse one clock late |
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
the last pulse. An accepted request clears the ERR of a refusal. The current starts three to four
clocks after STIM rises and stops two to three clocks after STIM falls. SPLIT and CODE are not
synchronised, so hold SPLIT steady from the rise of STIM until the current starts. When a pulse
ends, the discharge legs close 1 clock, 5.5 ms and 9.5 ms later. Dropping EN ends a pulse in the
same way and aborts a calibration. After a reset that comes less than 20 ms after a pulse's end,
you must wait 20 ms before the next STIM, because the controller cannot tell such a reset from the
one at power-up.

## Bench times

Time of one run of each deck, one thread, from the same run, with six runs at a time on the
machine (mean over the mismatch samples where a row has them). For `channel`, `dac_ramp`,
`fast_edge` and `idle` it is ngspice's own elapsed time (`rusage`); for the rest it is the time
from the run's deck to its log, which includes loading the netlist.

| Deck | tt | ss_cold | ff_hot |
|---|---|---|---|
| `dac_ramp` (10 samples) | 687 s (up to 1047 s) | 181 s | 763 s (385 s at 1.62 V) |
| `channel` | 1193 s | 1183 s | 1139 s |
| `group_match` (30 samples) | 88 s | | |
| `cal_settle` | 400 s | 404 s | 402 s |
| `discharge` | 264 s | 272 s | 262 s |
| `fast_edge` | 90 s | 82 s | 84 s |
| `steering` (10 samples) | 41 s | 47 s | 43 s |
| `cal_gain` | 57 s | 79 s | 43 s |
| `trim_step` (30 samples) | 34 s | | 17 s at 0 C and 1.62 V |
| `cal_path` (30 samples) | 16 s | | |
| `idle` | 38 s | | |
| `shifter_wake` | 7 s | 7 s | 5 s |

The runs of `signoff/hostim.toml` add up to about 7.8 hours, the planted fault's three `fast_edge`
runs aside. `dac_ramp` takes 59% of it.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, drawn and edited in xschem |
| `spice/` | `dac_array` (written by `generators/dac_array.py`, `make array`), `output_stage`, `discharge` and the top `hostim_channel` |
| `layout/` | Magic Tcl script of the 16 x 16 unit array (`make layout`) and its picture script |
| `rtl/`, `mk/rtl.mk` | Controller, its d_cosim wrapper and their build |
| `flow/` | Flow script, ORFS configuration and constraints of the controller, and its checks after routing |
| `benches/` | ngspice decks of the sign-off rows |
| `measure/` | The figures that the decks' post scripts print, with tests in `tests/` |
| `signoff/` | Sign-off configurations (`hostim.toml` for the channel, `hostim_array.toml` for the drawn array), locked limits and the pending list |
| `doc/`, `notes/` | Design review table, the array picture and the design notes of each block |
